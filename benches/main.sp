AGOLF main: the whole IP from power-up, a -26 dBV tone at 200 kHz beside a -20 dBV blocker at 10 MHz, code 14
.param code=14 testen=0 atbsel=0 tedge=2u

* SUPPLY AND TONES
* The levels are differential rms: -26 dBV is 70.86 mV peak and -20 dBV 141.42 mV peak.
Vvdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
Vd vd vblocker dc 0 sin(0 70.86m 200k)
Vblocker vblocker 0 dc 0 sin(0 141.42m 10meg)
.include harness.inc
.include pins.inc
.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 2n 20u 0 4n uic
wrdata main.txt v(outp) v(outn)
.endc
.end
