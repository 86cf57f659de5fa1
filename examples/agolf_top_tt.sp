AGOLF agolf_top at typical (tt, 1.20 V, 27 C), code 14, normal mode

* PDK
* ngspice expands $PDK_ROOT in these paths. The OSDI models are loaded in the
* control section below, because the kit's own .spiceinit names its paths by $PDK.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
.param vdd=1.2 vcm=0.3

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
* 100 ohm differential, 50 ohm a side, at VCM
Vd vd 0 dc 0 ac 1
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
Vtone tonesrc 0 {vcm}
Rtone tonesrc tone 50
Ctpad tone 0 2p
Catbp atbp 0 10p
Ratbp atbp 0 1meg
Catbn atbn 0 10p
Ratbn atbn 0 1meg

* CODE 14, TEST MODE OFF
Vd0 d0 0 0
Vd1 d1 0 {vdd}
Vd2 d2 0 {vdd}
Vd3 d3 0 {vdd}
Vd4 d4 0 0
Vte test_en 0 0
Va0 atb_en0 0 0
Va1 atb_en1 0 0
Va2 atb_en2 0 0

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1

* OPERATING POINT
op
let idd_ma = -i(vvdd)*1e3
let outcm_v = (v(outp) + v(outn))/2

* RESPONSE
ac dec 100 10k 20meg
let m = vdb(outp, outn)
meas ac gain_100k_db find m at=100e3
meas ac gain_10m_db find m at=10e6
let level_3db = gain_100k_db - 3.0103
meas ac fc_hz when m=level_3db fall=1
let fc_mhz = fc_hz/1e6
let rej_10m_db = gain_100k_db - gain_10m_db
set wr_singlescale
set wr_vecnames
wrdata response_tt.txt m

echo "gain_100k_db = $&gain_100k_db"
echo "fc_mhz = $&fc_mhz"
echo "rej_10m_db = $&rej_10m_db"
echo "idd_ma = $&op1.idd_ma"
echo "outcm_v = $&op1.outcm_v"
.endc
.end
