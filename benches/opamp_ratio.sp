AGOLF opamp_ratio: agolf_opamp's second-stage current a side and its drivers' current over IBIAS, biased by agolf_bias, outputs held at VCM
.param lcoff=0

* SUPPLY AND BIAS
* The op-amp has a supply source of its own. IB2 feeds a copy of the other
* op-amp's bias diode, as in the IP.
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vcm vcm 0 {vcm}
Xbias vdd 0 ib1 ib2 agolf_bias
Vib ibias ib1 dc 0   ; reads the op-amp's IBIAS current
Xwib ibias 0 cparasitic c=60f   ; bias line from the top level
XMpb2 ib2 ib2 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
Xwib2 ib2 0 cparasitic c=60f

* INPUTS at VCM, OUTPUTS held at VCM through sources that read each side's current
Vip inp vcm dc 0
Vin inn vcm dc 0
Vop outp vcm dc 0
Von outn vcm dc 0

* COMMON MODE
* CMI at 0 V turns the CMFB devices off (the error amplifier pulls CMC low), so
* each output source carries the load's current less the driver's. LCS drives
* LCG through Vlc: at 0 V the first-stage CM loop is closed as in the IP; at
* 1 V the first-stage loads pull X1 down and the drivers are off, so each
* output source carries the load's current alone.
Vcmi cmi 0 dc 0
Vlc lcg lcs dc {lcoff}

Xdut vdda 0 inp inn outp outn vcm ibias cms cmi cmc lcs lcg agolf_opamp

.control
set noaskquit

* DRIVERS ON
op
let ib_on = i(vib)
let out_p = i(vop)
let out_n = i(von)
set ib_on = $&ib_on
set out_p_on = $&out_p
set out_n_on = $&out_n
set cmc_on = $&v(cmc)
set lcs_on = $&v(lcs)

* DRIVERS OFF
alterparam lcoff = 1
reset
op
let ib_off = i(vib)
let load_p = i(vop)
let load_n = i(von)
let supply = -i(vdda)
let lcs_off = v(lcs)
let cmc_off = v(cmc)

* RATIOS
* i(Vop) is the current from OUTP into the source: the load's less the driver's.
let i2_ratio = (load_p + load_n)/2/ib_off
let drv_p = load_p - $out_p_on
let drv_n = load_n - $out_n_on
let drv_ratio = (drv_p + drv_n)/2/$ib_on
let i2_ua = (load_p + load_n)/2*1e6
let drv_ua = (drv_p + drv_n)/2*1e6
let ibias_ua = ib_off*1e6
let rest_ratio = (supply - ib_off - load_p - load_n)/ib_off
let i2_split_pct = 100*(load_p - load_n)/(load_p + load_n)
echo "case drivers on: cmc_v = $cmc_on, lcs_v = $lcs_on; drivers off: cmc_v = $&cmc_off, lcs_v = $&lcs_off"
echo "ibias_ua = $&ibias_ua"
echo "i2_ua = $&i2_ua"
echo "drv_ua = $&drv_ua"
echo "i2_ratio = $&i2_ratio"
echo "drv_ratio = $&drv_ratio"
echo "i2_split_pct = $&i2_split_pct"
echo "first_stage_ratio = $&rest_ratio"
.endc
.end
