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

* FILTER
Xdut vdd 0 inp inn outp outn vcm tone test_en d0 d1 d2 d3 d4
+ atb_en0 atb_en1 atb_en2 atbp atbn agolf_top

* CORE CURRENT
* The bias is drawn, so no device inside it can be read. A copy of its three XRb
* bars carries V(nr), and Vcore reads the core current at the corner.
Ecore core 0 xdut.xbias.nr 0 1
XRcore1 core rcore1 0 rppd w=1u l=9.82u b=0
XRcore2 rcore1 rcore2 0 rppd w=1u l=9.82u b=0
XRcore3 rcore2 rcore3 0 rppd w=1u l=9.82u b=0
Vcore rcore3 0 0

* OPERATING-POINT GUESS
* Only cell ports and the nets labelled in the drawn cells are named. Without the
* guess, ss_cold fell back to a transient op.
.nodeset v(outp)={vcm} v(outn)={vcm} v(xdut.xbq.v1p)={vcm} v(xdut.xbq.v1n)={vcm}
.nodeset v(xdut.xbq.a1inp)={vcm} v(xdut.xbq.a1inn)={vcm} v(xdut.xbq.a2inp)={vcm} v(xdut.xbq.a2inn)={vcm}
.nodeset v(xdut.cms1)={vcm} v(xdut.cms2)={vcm} v(xdut.cmc1)=0.35 v(xdut.cmc2)=0.35
.nodeset v(xdut.xbq.a1lcs)=0.33 v(xdut.xbq.a2lcs)=0.33 v(xdut.ib1)={vdd-0.47} v(xdut.ib2)={vdd-0.47}
.nodeset v(xdut.xbias.nb)=0.34 v(xdut.xbias.pb)={vdd-0.59} v(xdut.xbias.nr)=0.07
.nodeset v(xdut.xbias.ncas)=0.70 v(xdut.xbias.nx)=0
