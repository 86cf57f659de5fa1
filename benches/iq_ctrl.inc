* TESTER PINS
* The deck drives rstn_src, sclk_src, sdi_src and sen_src with edges of a few ns.
Rrstn rstn_src rstn 50
Crstn rstn 0 2p
Rsclk sclk_src sclk 50
Csclk sclk 0 2p
Rsdi sdi_src sdi 50
Csdi sdi 0 2p
Rsen sen_src sen 50
Csen sen 0 2p

* CONTROLLER
* The controller of the pair (CHANNELS = 2). The first node of each vector is its
* MSB: pins_in = {rstn, sclk, sdi, sen}, pins_out = {atb_en[5:0], test_en, code[4:0]}.
Actrlin [rstn sclk sdi sen] [rstn_l sclk_l sdi_l sen_l] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
Actrl [rstn_l sclk_l sdi_l sen_l]
+ [atb_en5_l atb_en4_l atb_en3_l atb_en2_l atb_en1_l atb_en0_l test_en_l d4_l d3_l d2_l d1_l d0_l] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/agolf_ctrl_iq_cosim.so"
Actrlout [atb_en5_l atb_en4_l atb_en3_l atb_en2_l atb_en1_l atb_en0_l test_en_l d4_l d3_l d2_l d1_l d0_l]
+ [atb_en5_a atb_en4_a atb_en3_a atb_en2_a atb_en1_a atb_en0_a test_en_a d4_a d3_a d2_a d1_a d0_a] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n

* OUTPUT STAGE
* The bridge only sets the logic level. Each pin is driven by the kit's buf_1,
* the drive of the controller's own output cells, from the filter's supply, so
* the pins rise with VDD at power-up.
Xbd0 d0 d0_a vdd 0 sg13g2_buf_1
Xbd1 d1 d1_a vdd 0 sg13g2_buf_1
Xbd2 d2 d2_a vdd 0 sg13g2_buf_1
Xbd3 d3 d3_a vdd 0 sg13g2_buf_1
Xbd4 d4 d4_a vdd 0 sg13g2_buf_1
Xbte test_en test_en_a vdd 0 sg13g2_buf_1
Xba0 atb_en0 atb_en0_a vdd 0 sg13g2_buf_1
Xba1 atb_en1 atb_en1_a vdd 0 sg13g2_buf_1
Xba2 atb_en2 atb_en2_a vdd 0 sg13g2_buf_1
Xba3 atb_en3 atb_en3_a vdd 0 sg13g2_buf_1
Xba4 atb_en4 atb_en4_a vdd 0 sg13g2_buf_1
Xba5 atb_en5 atb_en5_a vdd 0 sg13g2_buf_1
