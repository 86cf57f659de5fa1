AGOLF offset: differential output offset before any trim, inputs at VCM, code 14
.param code=14 testen=0 atbsel=0 tedge=0
Vvdd vdd 0 dc {vdd}
Vd vd 0 dc 0
.include harness.inc
.include pins.inc
.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice

.control
op
let vos = (v(outp) - v(outn))*1e3
let output_cm = (v(outp) + v(outn))/2
echo "vos_mv = $&vos"
echo "output common mode: $&output_cm V"
.endc
.end
