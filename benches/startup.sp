AGOLF startup: core current, supply current, each op-amp's LCS and CMC, and the output common modes after five supply events
.param code=14 testen=0 atbsel=0
.param up=0 t1=1u t2=100u t3=101u t4=102u t5=103u dip=0 force=0 tforce=5u held=0 tedge=1u
.param vlow={vdd - dip*(vdd - 0.8)}

* SUPPLY AND STIMULUS
Vvdd vdd 0 dc {vdd} pwl(0 {up*vdd} {t1} {vdd} {t2} {vdd} {t3} {vlow} {t4} {vlow} {t5} {vdd})
Vd vd 0 dc 0
.include harness.inc
.include pins.inc
.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice

* OUTPUTS FORCED TO VDD
Vforce force 0 dc 0 pwl(0 {force} {tforce} {force} {tforce+10n} 0)
Sforcep outp vdd force 0 forcing
Sforcen outn vdd force 0 forcing
.model forcing sw vt=0.5 vh=0.1 ron=10 roff=1e12

* ZERO-CURRENT STATE
* Without uic the .ic holds the bias core, its start-up node, both op-amp bias
* pins and each op-amp's LCS and CMC at zero current through the operating point
* and releases them at t = 0, with the supply up and every other node at rest, so
* no ramp or coupling helps the core out of that state. Each net named is a cell
* port or labelled in the drawn bias. The uic cases start from 0 V there anyway.
.ic v(xdut.xbias.pb)={held*vdd} v(xdut.xbias.nb)=0 v(xdut.xbias.ncas)=0 v(xdut.xbias.nr)=0
.ic v(xdut.xbias.nx)={held*vdd} v(xdut.ib1)={held*vdd} v(xdut.ib2)={held*vdd}
.ic v(xdut.xbq.a1lcs)=0 v(xdut.xbq.a2lcs)=0 v(xdut.cmc1)=0 v(xdut.cmc2)=0
* At ss and -40 C, Newton iteration from the held nets needs more than the
* default 100 steps, and ngspice's stepping methods then fail and fall back to a
* transient operating point, which starts live. itl1 = 500 lets it converge.
.option itl1=500

.control
set wr_singlescale
set wr_vecnames

foreach event ramp10 ramp1 dip forced zero
  alterparam up = 0
  alterparam t1 = 1u
  alterparam tedge = 1u
  alterparam t2 = 100u
  alterparam t3 = 101u
  alterparam t4 = 102u
  alterparam t5 = 103u
  alterparam dip = 0
  alterparam force = 0
  alterparam held = 0
  set tstop = 21u
  strcmp ramp10 $event ramp10
  strcmp dip $event dip
  strcmp forced $event forced
  strcmp zero $event zero
  if $ramp10 = 0
    alterparam t1 = 10u
    alterparam tedge = 10u
    set tstop = 30u
  end
  if $dip = 0
    alterparam t2 = 5u
    alterparam t3 = 6u
    alterparam t4 = 8u
    alterparam t5 = 9u
    alterparam dip = 1
    set tstop = 29u
  end
  if $forced = 0
    alterparam force = 1
    set tstop = 25u
  end
  if $zero = 0
    alterparam up = 1
    alterparam tedge = 0
    alterparam held = 1
    set tstop = 20u
  end
  reset
  save vvdd#branch vcore#branch v(outp) v(outn) v(xdut.xbq.v1p) v(xdut.xbq.v1n)
  save v(xdut.xbq.a1lcs) v(xdut.xbq.a2lcs) v(xdut.cmc1) v(xdut.cmc2)
  if $zero = 0
    tran 10n $tstop 0 100n
  else
    tran 10n $tstop 0 100n uic
  end

  let core = vcore#branch
  let supply = -vvdd#branch
  let lcs1 = v(xdut.xbq.a1lcs)
  let lcs2 = v(xdut.xbq.a2lcs)
  let cmc1 = v(xdut.cmc1)
  let cmc2 = v(xdut.cmc2)
  let cm1 = (v(xdut.xbq.v1p) + v(xdut.xbq.v1n))/2
  let cm2 = (v(outp) + v(outn))/2
  wrdata startup_{$event}.txt core supply lcs1 lcs2 cmc1 cmc2 cm1 cm2
end
.endc
.end
