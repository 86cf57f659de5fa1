AGOLF main: the whole IP from power-up, a -26 dBV tone at 200 kHz beside a -20 dBV blocker at 10 MHz, code 14 from the controller's reset

* SUPPLY AND TONES
* The levels are differential rms: -26 dBV is 70.86 mV peak and -20 dBV 141.42 mV peak.
Vvdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
Vd vd vblocker dc 0 sin(0 70.86m 200k)
Vblocker vblocker 0 dc 0 sin(0 141.42m 10meg)

* SERIAL PORT
* RSTN is held low through the ramp and released after it, with the port idle, so
* the code is the reset value. It starts high for 20 ns because the controller's
* reset acts on RSTN's falling edge in simulation.
Vrstn rstn_src 0 pwl(0 {vdd} 20n {vdd} 23n 0 3u 0 3.003u {vdd})
Vsclk sclk_src 0 0
Vsdi sdi_src 0 0
Vsen sen_src 0 0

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
save v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(d4) v(test_en) v(atb_en0) v(atb_en1) v(atb_en2)
* The read window is 10..15 us. Over the 24 runs of the row's corners and
* samples it read within 0.0006 dB of a window at 15..20 us, and the run goes
* on 0.2 us past it for the last point.
tran 2n 15.2u 0 4n uic
wrdata main.txt v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(d4) v(test_en) v(atb_en0) v(atb_en1) v(atb_en2)
.endc
.end
