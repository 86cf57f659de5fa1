AGOLF iip3: in-band IIP3 from two tones of -26 dBV each at 300 and 500 kHz, code 14
.param code=14 testen=0 atbsel=0 tedge=0
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

* SUPPLY AND TONES
* Each tone is -26 dBV differential rms, 70.86 mV peak differential.
Vvdd vdd 0 dc {vdd}
Vd vd vupper dc 0 sin(0 70.86m 300k)
Vupper vupper 0 dc 0 sin(0 70.86m 500k)
.include harness.inc
.include pins.inc
.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xbq.v1p) v(xdut.xbq.v1n)
tran 5n 40u 0 5n
wrdata iip3.txt v(outp) v(outn) v(xdut.xbq.v1p) v(xdut.xbq.v1n)
.endc
.end
