* SOURCE
Vvcmref vcmref 0 {vcm}
Esp sp vcmref vd 0 0.5
Esn sn vcmref vd 0 -0.5
Rsp sp inp 50
Rsn sn inn 50
Vvcm vcm 0 {vcm}

* NEXT STAGE
Vvcmvg vcmvg 0 {vcm}
XRlp outp vcmvg 0 rppd w=2u l=77.12u b=0   ; 10 kohm input resistor
XRln outn vcmvg 0 rppd w=2u l=77.12u b=0
Clp outp 0 1p
Cln outn 0 1p

* TESTER
Vtone tonesrc 0 dc {vcm} ac 0
Rtone tonesrc tone 50
Ctpad tone 0 2p
Catbp atbp 0 10p
Ratbp atbp 0 1meg
Catbn atbn 0 10p
Ratbn atbn 0 1meg

* LOGIC PINS
* With tedge = 0 every pin holds its level from t = 0, so that an operating point
* solved by ngspice's transient fallback still sees the code and mode of the analysis.
.param lb0 = {vdd*(floor(code/1)-2*floor(code/2))}
.param lb1 = {vdd*(floor(code/2)-2*floor(code/4))}
.param lb2 = {vdd*(floor(code/4)-2*floor(code/8))}
.param lb3 = {vdd*(floor(code/8)-2*floor(code/16))}
.param lb4 = {vdd*(floor(code/16)-2*floor(code/32))}
.param lte = {vdd*testen}
.param la0 = {vdd*testen*(atbsel == 1 ? 1 : 0)}
.param la1 = {vdd*testen*(atbsel == 2 ? 1 : 0)}
.param la2 = {vdd*testen*(atbsel == 3 ? 1 : 0)}
Vd0 d0 0 dc {lb0} pwl(0 {lb0*(tedge > 0 ? 0 : 1)} {max(tedge, 1p)} {lb0})
Vd1 d1 0 dc {lb1} pwl(0 {lb1*(tedge > 0 ? 0 : 1)} {max(tedge, 1p)} {lb1})
Vd2 d2 0 dc {lb2} pwl(0 {lb2*(tedge > 0 ? 0 : 1)} {max(tedge, 1p)} {lb2})
Vd3 d3 0 dc {lb3} pwl(0 {lb3*(tedge > 0 ? 0 : 1)} {max(tedge, 1p)} {lb3})
Vd4 d4 0 dc {lb4} pwl(0 {lb4*(tedge > 0 ? 0 : 1)} {max(tedge, 1p)} {lb4})
Vte test_en 0 dc {lte} pwl(0 {lte*(tedge > 0 ? 0 : 1)} {max(tedge, 1p)} {lte})
Va0 atb_en0 0 dc {la0} pwl(0 {la0*(tedge > 0 ? 0 : 1)} {max(tedge, 1p)} {la0})
Va1 atb_en1 0 dc {la1} pwl(0 {la1*(tedge > 0 ? 0 : 1)} {max(tedge, 1p)} {la1})
Va2 atb_en2 0 dc {la2} pwl(0 {la2*(tedge > 0 ? 0 : 1)} {max(tedge, 1p)} {la2})

* FILTER
Xdut vdd 0 inp inn outp outn vcm tone test_en d0 d1 d2 d3 d4
+ atb_en0 atb_en1 atb_en2 atbp atbn agolf_top

* OPERATING-POINT GUESS
* Only cell ports and agolf_bias nodes are named, because the op-amp's inner nets
* change names once it is drawn. Without the guess, ss_cold fell back to a transient op.
.nodeset v(outp)={vcm} v(outn)={vcm} v(xdut.xbq.v1p)={vcm} v(xdut.xbq.v1n)={vcm}
.nodeset v(xdut.xbq.a1inp)={vcm} v(xdut.xbq.a1inn)={vcm} v(xdut.xbq.a2inp)={vcm} v(xdut.xbq.a2inn)={vcm}
.nodeset v(xdut.cms1)={vcm} v(xdut.cms2)={vcm} v(xdut.cmc1)=0.35 v(xdut.cmc2)=0.35
.nodeset v(xdut.xbq.a1lcs)=0.33 v(xdut.xbq.a2lcs)=0.33 v(xdut.ib1)={vdd-0.47} v(xdut.ib2)={vdd-0.47}
.nodeset v(xdut.xbias.nb)=0.34 v(xdut.xbias.pb)={vdd-0.59} v(xdut.xbias.nr)=0.07
.nodeset v(xdut.xbias.ncas)=0.70 v(xdut.xbias.nx)=0 v(xdut.xbias.no1)=0.34 v(xdut.xbias.no2)=0.34
