AGOLF cosim: the controller through d_cosim writes code 0, code 31, the test mode and normal mode again while a 1 MHz tone runs
.param tbit=100n tedge=3n
.param tf1=0.3u tf2=6.1u tf3=12.1u tf4=17.1u

* SUPPLY AND TONE
* -26 dBV differential rms is 70.86 mV peak.
Vvdd vdd 0 dc {vdd}
Vd vd 0 dc 0 sin(0 70.86m 1meg)

* SERIAL PORT
* Frames, MSB first {TEST_EN, ATB_SEL[1:0], CODE[4:0]}: 0x00 at tf1, 0x1F at tf2,
* 0xBF at tf3 (test mode, output on the bus), 0x1F at tf4. SCLK rises in the middle
* of each bit, SDI moves as SCLK falls, and SEN falls half a bit after the last
* falling edge. RSTN starts high for 20 ns because the controller's reset acts on
* RSTN's falling edge in simulation.
Vrstn rstn_src 0 pwl(0 {vdd} 20n {vdd} {20n+tedge} 0 200n 0 {200n+tedge} {vdd})
Vsen sen_src 0 pwl(0 0
+ {tf1} 0 {tf1+tedge} {vdd} {tf1+8.5*tbit} {vdd} {tf1+8.5*tbit+tedge} 0
+ {tf2} 0 {tf2+tedge} {vdd} {tf2+8.5*tbit} {vdd} {tf2+8.5*tbit+tedge} 0
+ {tf3} 0 {tf3+tedge} {vdd} {tf3+8.5*tbit} {vdd} {tf3+8.5*tbit+tedge} 0
+ {tf4} 0 {tf4+tedge} {vdd} {tf4+8.5*tbit} {vdd} {tf4+8.5*tbit+tedge} 0)
Vsdi sdi_src 0 pwl(0 0
+ {tf2+3*tbit} 0 {tf2+3*tbit+tedge} {vdd} {tf2+9*tbit} {vdd} {tf2+9*tbit+tedge} 0
+ {tf3} 0 {tf3+tedge} {vdd} {tf3+tbit} {vdd} {tf3+tbit+tedge} 0
+ {tf3+2*tbit} 0 {tf3+2*tbit+tedge} {vdd} {tf3+9*tbit} {vdd} {tf3+9*tbit+tedge} 0
+ {tf4+3*tbit} 0 {tf4+3*tbit+tedge} {vdd} {tf4+9*tbit} {vdd} {tf4+9*tbit+tedge} 0)
Vsclk1 sclk_src sclk2 pulse(0 {vdd} {tf1+tbit/2-tedge/2} {tedge} {tedge} {tbit/2-tedge} {tbit} 8)
Vsclk2 sclk2 sclk3 pulse(0 {vdd} {tf2+tbit/2-tedge/2} {tedge} {tedge} {tbit/2-tedge} {tbit} 8)
Vsclk3 sclk3 sclk4 pulse(0 {vdd} {tf3+tbit/2-tedge/2} {tedge} {tedge} {tbit/2-tedge} {tbit} 8)
Vsclk4 sclk4 0 pulse(0 {vdd} {tf4+tbit/2-tedge/2} {tedge} {tedge} {tbit/2-tedge} {tbit} 8)

.include harness.inc
.include ctrl.inc
.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice

.control
* An XSPICE device lowers trtol to 1 for the whole circuit. Keep the default of 7
* that every other filter bench runs with.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xbq.v1p) v(xdut.xbq.v1n) v(atbp) v(atbn)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(test_en) v(atb_en0) v(atb_en1) v(atb_en2)
tran 5n 23u 0 10n
wrdata cosim.txt v(outp) v(outn) v(xdut.xbq.v1p) v(xdut.xbq.v1n) v(atbp) v(atbn)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(test_en) v(atb_en0) v(atb_en1) v(atb_en2)
.endc
.end
