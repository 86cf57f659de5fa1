* SOURCE
* One differential source drives both channels, each through its own 50 ohm.
Vvcmref vcmref 0 {vcm}
Esp sp vcmref vd 0 0.5
Esn sn vcmref vd 0 -0.5
Rsip sp inip 50
Rsin sn inin 50
Rsqp sp inqp 50
Rsqn sn inqn 50
Vvcm vcm 0 {vcm}

* NEXT STAGES
Vvcmvg vcmvg 0 {vcm}
XRlip outip vcmvg 0 rppd w=2u l=77.12u b=0   ; 10 kohm input resistor of I's next stage
XRlin outin vcmvg 0 rppd w=2u l=77.12u b=0
Clip outip 0 1p
Clin outin 0 1p
XRlqp outqp vcmvg 0 rppd w=2u l=77.12u b=0   ; and of Q's
XRlqn outqn vcmvg 0 rppd w=2u l=77.12u b=0
Clqp outqp 0 1p
Clqn outqn 0 1p

* TESTER
Vtone tonesrc 0 dc {vcm} ac 0
Rtone tonesrc tone 50
Ctpad tone 0 2p
Catbp atbp 0 10p
Ratbp atbp 0 1meg
Catbn atbn 0 10p
Ratbn atbn 0 1meg

* PAIR
Xdut vdd 0 inip inin inqp inqn outip outin outqp outqn vcm tone test_en d0 d1 d2 d3 d4
+ atb_en0 atb_en1 atb_en2 atb_en3 atb_en4 atb_en5 atbp atbn agolf_iq

* OPERATING-POINT GUESS
* Only cell ports and the nets labelled in the drawn cells are named, as for the
* single filter.
.nodeset v(outip)={vcm} v(outin)={vcm} v(xdut.xi.xbq.v1p)={vcm} v(xdut.xi.xbq.v1n)={vcm}
.nodeset v(xdut.xi.xbq.a1inp)={vcm} v(xdut.xi.xbq.a1inn)={vcm} v(xdut.xi.xbq.a2inp)={vcm} v(xdut.xi.xbq.a2inn)={vcm}
.nodeset v(xdut.xi.cms1)={vcm} v(xdut.xi.cms2)={vcm} v(xdut.xi.cmc1)=0.35 v(xdut.xi.cmc2)=0.35
.nodeset v(xdut.xi.xbq.a1lcs)=0.33 v(xdut.xi.xbq.a2lcs)=0.33 v(xdut.xi.ib1)={vdd-0.47} v(xdut.xi.ib2)={vdd-0.47}
.nodeset v(xdut.xi.xbias.nb)=0.34 v(xdut.xi.xbias.pb)={vdd-0.59} v(xdut.xi.xbias.nr)=0.07
.nodeset v(xdut.xi.xbias.ncas)=0.70 v(xdut.xi.xbias.nx)=0
.nodeset v(outqp)={vcm} v(outqn)={vcm} v(xdut.xq.xbq.v1p)={vcm} v(xdut.xq.xbq.v1n)={vcm}
.nodeset v(xdut.xq.xbq.a1inp)={vcm} v(xdut.xq.xbq.a1inn)={vcm} v(xdut.xq.xbq.a2inp)={vcm} v(xdut.xq.xbq.a2inn)={vcm}
.nodeset v(xdut.xq.cms1)={vcm} v(xdut.xq.cms2)={vcm} v(xdut.xq.cmc1)=0.35 v(xdut.xq.cmc2)=0.35
.nodeset v(xdut.xq.xbq.a1lcs)=0.33 v(xdut.xq.xbq.a2lcs)=0.33 v(xdut.xq.ib1)={vdd-0.47} v(xdut.xq.ib2)={vdd-0.47}
.nodeset v(xdut.xq.xbias.nb)=0.34 v(xdut.xq.xbias.pb)={vdd-0.59} v(xdut.xq.xbias.nr)=0.07
.nodeset v(xdut.xq.xbias.ncas)=0.70 v(xdut.xq.xbias.nx)=0
