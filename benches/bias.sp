AGOLF bias: start-up of the bias alone into two op-amp bias diodes after a 10 us ramp, a 1 us ramp, a dip to 0.8 V and from the held zero-current state
.param up=0 t1=1u t2=100u t3=101u t4=102u t5=103u dip=0 held=0
.param vlow={vdd - dip*(vdd - 0.8)}

* SUPPLY
Vvdd vdd 0 dc {vdd} pwl(0 {up*vdd} {t1} {vdd} {t2} {vdd} {t3} {vlow} {t4} {vlow} {t5} {vdd})

* BIAS AND ITS LOADS
* Each output feeds the op-amp's own XMpb through the top's 300 um bias line,
* with a 0 V source that reads the current.
Xdut vdd 0 ib1 ib2 agolf_bias
Vm1 ib1 l1 0
XMpb1 l1 l1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
Xw1 ib1 0 cparasitic c=60f
Vm2 ib2 l2 0
XMpb2 l2 l2 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
Xw2 ib2 0 cparasitic c=60f

* CORE CURRENT
* A copy of the three XRb bars carries V(nr).
Ecore core 0 xdut.nr 0 1
XRcore1 core rcore1 0 rppd w=1u l=9.82u b=0
XRcore2 rcore1 rcore2 0 rppd w=1u l=9.82u b=0
XRcore3 rcore2 rcore3 0 rppd w=1u l=9.82u b=0
Vcore rcore3 0 0

* ZERO-CURRENT STATE
* Without uic the .ic holds the core, its start-up node and both outputs at zero
* current through the operating point and releases them at t = 0 with the supply
* up. Each net named is labelled in the drawn cell.
.ic v(xdut.pb)={held*vdd} v(xdut.nb)=0 v(xdut.ncas)=0 v(xdut.nr)=0
.ic v(xdut.nx)={held*vdd} v(ib1)={held*vdd} v(ib2)={held*vdd}

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let ib1_ua = -i(vm1)*1e6
let ib2_ua = -i(vm2)*1e6
let core_ua = i(vcore)*1e6
let supply_ua = -i(vvdd)*1e6
let vnr_mv = v(xdut.nr)*1e3
let vib_v = v(ib1)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "core_ua = $&core_ua"
echo "idd_ua = $&supply_ua"
echo "vnr_mv = $&vnr_mv"
echo "v_ib1_v = $&vib_v"

* SUPPLY EVENTS
foreach event ramp10 ramp1 dip zero
  alterparam up = 0
  alterparam t1 = 1u
  alterparam t2 = 100u
  alterparam t3 = 101u
  alterparam t4 = 102u
  alterparam t5 = 103u
  alterparam dip = 0
  alterparam held = 0
  set tstop = 21u
  strcmp ramp10 $event ramp10
  strcmp dip $event dip
  strcmp zero $event zero
  if $ramp10 = 0
    alterparam t1 = 10u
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
  if $zero = 0
    alterparam up = 1
    alterparam held = 1
    set tstop = 20u
  end
  reset
  save vm1#branch vm2#branch vcore#branch vvdd#branch
  if $zero = 0
    tran 5n $tstop 0 10n
  else
    tran 5n $tstop 0 10n uic
  end
  let ib1 = -vm1#branch
  let ib2 = -vm2#branch
  let core = vcore#branch
  let supply = -vvdd#branch
  wrdata bias_{$event}.txt ib1 ib2 core supply
  destroy all
end
.endc
.end
