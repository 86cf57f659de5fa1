AGOLF idd: supply current after power-up, code 14, inputs at VCM
.param code=14 testen=0 atbsel=0 tedge=2u

* SUPPLY
* The current is taken from a transient after a 2 us ramp, not from an operating
* point, so a dead bias or a stuck output shows as it would on the bench.
Vvdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
Vd vd 0 dc 0
.include harness.inc
.include pins.inc
.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice

.control
save vvdd#branch v(outp) v(outn)
tran 10n 40u 0 20n uic
meas tran supply_avg avg vvdd#branch from=30u to=40u
let idd = -supply_avg*1e3
echo "idd_ma = $&idd"
meas tran outp_avg avg v(outp) from=30u to=40u
echo "OUTP after power-up: $&outp_avg V"
.endc
.end
