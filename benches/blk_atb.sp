AGOLF blk_atb: output CM of A1 and A2 while the test bus reads a CM loop (TEST_EN = 1, ATB_SEL 2 and 3, tester loads)
.param code=14 testen=1 atbsel=0 tedge=0
Vvdd vdd 0 {vdd}
Vd vd 0 dc 0
.include harness.inc
.include pins.inc
.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice

.control

* NORMAL MODE
alterparam testen = 0
alterparam atbsel = 0
reset
op
let cm1_normal = (v(xdut.xbq.v1p) + v(xdut.xbq.v1n))/2
let cm2_normal = (v(outp) + v(outn))/2
echo "cm1_normal_v = $&cm1_normal"
echo "cm2_normal_v = $&cm2_normal"

* TEST MODE, BUS OPEN
* Vectors stay in their own plot, so the references are carried as variables.
alterparam testen = 1
alterparam atbsel = 0
reset
op
let cm1_open = (v(xdut.xbq.v1p) + v(xdut.xbq.v1n))/2
let cm2_open = (v(outp) + v(outn))/2
let cms1_open = v(xdut.cms1)
let cms2_open = v(xdut.cms2)
echo "cm1_open_v = $&cm1_open"
echo "cm2_open_v = $&cm2_open"
echo "cms1_open_v = $&cms1_open"
echo "cms2_open_v = $&cms2_open"
set cm1_reference = $&cm1_open
set cm2_reference = $&cm2_open

* A1 ON THE BUS
alterparam atbsel = 2
reset
op
let cm1_read = (v(xdut.xbq.v1p) + v(xdut.xbq.v1n))/2
let cm2_other = (v(outp) + v(outn))/2
let cms1_read = v(xdut.cms1)
let atbp_read = v(atbp)
let atbn_read = v(atbn)
let shift = (cm1_read - $cm1_reference)*1e3
let shift_other = (cm2_other - $cm2_reference)*1e3
echo "cm1_sel2_v = $&cm1_read"
echo "cms1_sel2_v = $&cms1_read"
echo "atbp_sel2_v = $&atbp_read"
echo "atbn_sel2_v = $&atbn_read"
echo "cm1_shift_sel2_mv = $&shift"
echo "cm2_shift_sel2_mv = $&shift_other"

* A2 ON THE BUS
alterparam atbsel = 3
reset
op
let cm2_read = (v(outp) + v(outn))/2
let cm1_other = (v(xdut.xbq.v1p) + v(xdut.xbq.v1n))/2
let cms2_read = v(xdut.cms2)
let atbp_read = v(atbp)
let atbn_read = v(atbn)
let shift = (cm2_read - $cm2_reference)*1e3
let shift_other = (cm1_other - $cm1_reference)*1e3
echo "cm2_sel3_v = $&cm2_read"
echo "cms2_sel3_v = $&cms2_read"
echo "atbp_sel3_v = $&atbp_read"
echo "atbn_sel3_v = $&atbn_read"
echo "cm2_shift_sel3_mv = $&shift"
echo "cm1_shift_sel3_mv = $&shift_other"
.endc
.end
