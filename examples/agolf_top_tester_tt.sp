AGOLF agolf_top at typical in test mode: the tester's read of TONE on the bus at code 14, then a frame to code 15

* PDK
* ngspice expands $PDK_ROOT in these paths. The OSDI models are loaded in the
* control section below, because the kit's own .spiceinit names its paths by $PDK.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
.param vdd=1.2 vcm=0.3 atone=50m ftone=1meg tframe=8u

* IP
* The drawn leaves first, as `make netlist` extracts them, then the parents.
.include ../build/extracted/agolf_opamp.spice
.include ../build/extracted/agolf_bias.spice
.include ../build/extracted/agolf_capbank.spice
.include ../build/extracted/agolf_tgate.spice
.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice

Xdut vdd 0 inp inn outp outn vcm tone test_en d0 d1 d2 d3 d4
+ atb_en0 atb_en1 atb_en2 atbp atbn agolf_top

* SUPPLY AND REFERENCE
Vvdd vdd 0 {vdd}
Vvcm vcm 0 {vcm}

* SOURCE
* The stage that drives INP and INN stays connected in test mode, here as the
* benches' source with its signal off: 50 ohm a side at VCM.
Vd vd 0 dc 0 ac 0
Vvcmref vcmref 0 {vcm}
Esp sp vcmref vd 0 0.5
Esn sn vcmref vd 0 -0.5
Rsp sp inp 50
Rsn sn inn 50

* NEXT STAGE
* 10 kohm rppd into a virtual ground at VCM and 1 pF a side
Vvcmvg vcmvg 0 {vcm}
XRlp outp vcmvg 0 rppd w=2u l=77.12u b=0
XRln outn vcmvg 0 rppd w=2u l=77.12u b=0
Clp outp 0 1p
Cln outn 0 1p

* TESTER
* The tone starts at t = 0 from the settled operating point.
Vtone tonesrc 0 dc {vcm} ac 1 sin({vcm} {atone} {ftone})
Rtone tonesrc tone 50
Ctpad tone 0 2p
Catbp atbp 0 10p
Ratbp atbp 0 1meg
Catbn atbn 0 10p
Ratbn atbn 0 1meg

* CODE 14, TEST MODE, OUTPUT ON THE BUS
* D0 rises at tframe, as the controller's write of code 15 at SEN's fall would.
Vd0 d0 0 pwl(0 0 {tframe} 0 {tframe+3n} {vdd})
Vd1 d1 0 {vdd}
Vd2 d2 0 {vdd}
Vd3 d3 0 {vdd}
Vd4 d4 0 0
Vte test_en 0 {vdd}
Va0 atb_en0 0 {vdd}
Va1 atb_en1 0 0
Va2 atb_en2 0 0

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1

set wr_singlescale
set wr_vecnames

* TEST PATH, SMALL SIGNAL
ac dec 1 100k 1meg
let g = vdb(atbp, atbn)
let gin = vdb(inp, inn)
let tone_atb_db = g[0]
let tone_inp_db = gin[0]
let ratio_ac_db = g[1] - g[0]
echo "tone_atb_db = $&tone_atb_db"
echo "tone_inp_db = $&tone_inp_db"
echo "ratio_ac_db = $&ratio_ac_db"

* DRIVING STAGE AT HIGH IMPEDANCE
alter rsp = 1g
alter rsn = 1g
ac dec 1 100k 1meg
let g = vdb(atbp, atbn)
let gin = vdb(inp, inn)
let tone_atb_hiz_db = g[0]
let tone_inp_hiz_db = gin[0]
let ratio_ac_hiz_db = g[1] - g[0]
echo "tone_atb_hiz_db = $&tone_atb_hiz_db"
echo "tone_inp_hiz_db = $&tone_inp_hiz_db"
echo "ratio_ac_hiz_db = $&ratio_ac_hiz_db"
alter rsp = 50
alter rsn = 50

* 1 MHZ TONE, THEN THE FRAME
tran 2n 16u 0 5n
wrdata tester_1meg.txt v(atbp) v(atbn)

* 100 KHZ TONE, NO FRAME
alterparam ftone = 100k
alterparam tframe = 1
reset
tran 5n 25u 0 20n
wrdata tester_100k.txt v(atbp) v(atbn)
.endc
.end
