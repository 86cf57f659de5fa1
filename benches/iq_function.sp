AGOLF iq_function: the I/Q pair from power-up with its controller, code 13 written over the serial port, a -26 dBV tone at 200 kHz on both channels
.param tbit=100n tedge=3n tf=3.3u

* SUPPLY AND TONE
* -26 dBV differential rms is 70.86 mV peak.
Vvdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
Vd vd 0 dc 0 sin(0 70.86m 200k)

* SERIAL PORT
* RSTN is held low through the ramp and released at 3 us. It starts high for 20 ns
* because the controller's reset acts on RSTN's falling edge in simulation. At tf
* one 9-bit frame, MSB first {TEST_EN, CH, ATB_SEL[1:0], CODE[4:0]} = 0 1 00 01101,
* writes normal mode, channel Q and code 13. SCLK rises in the middle of each bit,
* SDI moves as SCLK falls, and SEN falls half a bit after the last falling edge.
Vrstn rstn_src 0 pwl(0 {vdd} 20n {vdd} {20n+tedge} 0 3u 0 {3u+tedge} {vdd})
Vsen sen_src 0 pwl(0 0 {tf} 0 {tf+tedge} {vdd} {tf+9.5*tbit} {vdd} {tf+9.5*tbit+tedge} 0)
Vsdi sdi_src 0 pwl(0 0
+ {tf+tbit} 0 {tf+tbit+tedge} {vdd} {tf+2*tbit} {vdd} {tf+2*tbit+tedge} 0
+ {tf+5*tbit} 0 {tf+5*tbit+tedge} {vdd} {tf+7*tbit} {vdd} {tf+7*tbit+tedge} 0
+ {tf+8*tbit} 0 {tf+8*tbit+tedge} {vdd} {tf+9*tbit} {vdd} {tf+9*tbit+tedge} 0)
Vsclk sclk_src 0 pulse(0 {vdd} {tf+tbit/2-tedge/2} {tedge} {tedge} {tbit/2-tedge} {tbit} 9)

.include iq_harness.inc
.include iq_ctrl.inc
.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice
.include ../spice/agolf_iq.spice

.control
* An XSPICE device lowers trtol to 1 for the whole circuit. Keep the default of 7
* that every other filter bench runs with.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(outip) v(outin) v(outqp) v(outqn) v(d0) v(d1) v(d2) v(d3) v(d4) v(test_en)
+ v(atb_en0) v(atb_en1) v(atb_en2) v(atb_en3) v(atb_en4) v(atb_en5)
* The tone alone needs no finer step than 20 ns (250 points a period); both
* channels settle within 3 us of the frame at tt, so the read window is 10..15 us,
* and the run goes on 0.2 us past it for the last point.
tran 10n 15.2u 0 20n uic
wrdata iq_function.txt v(outip) v(outin) v(outqp) v(outqn) v(d0) v(d1) v(d2) v(d3) v(d4) v(test_en)
+ v(atb_en0) v(atb_en1) v(atb_en2) v(atb_en3) v(atb_en4) v(atb_en5)
.endc
.end
