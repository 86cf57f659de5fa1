AGOLF blk_bias: bias output currents and start-up settling after a 10 us ramp, a 1 us ramp, a dip to 0.8 V and from the zero-current state
.param vlow = 0.8

* Five copies of agolf_bias, each on its own supply, so one transient with uic
* covers every event. Each output feeds a diode PMOS as in the op-amp
* (8/1 um, Vsg 0.55 to 0.7 V at 10 uA) through a 0 V source that reads its current.

* SUPPLY AT VDD FROM THE START
Vdd0 vd0 0 {vdd}
Xb0 vd0 0 ib10 ib20 agolf_bias
Vm10 ib10 l10 0
XMl10 l10 l10 vd0 vd0 sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
Vm20 ib20 l20 0
XMl20 l20 l20 vd0 vd0 sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* 10 US RAMP
Vdd1 vd1 0 pwl(0 0 10u {vdd})
Xb1 vd1 0 ib1a ib2a agolf_bias
Vm1a ib1a l1a 0
XMl1a l1a l1a vd1 vd1 sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
Vm2a ib2a l2a 0
XMl2a l2a l2a vd1 vd1 sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* 1 US RAMP
Vdd2 vd2 0 pwl(0 0 1u {vdd})
Xb2 vd2 0 ib1b ib2b agolf_bias
Vm1b ib1b l1b 0
XMl1b l1b l1b vd2 vd2 sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
Vm2b ib2b l2b 0
XMl2b l2b l2b vd2 vd2 sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* DIP TO 0.8 V
Vdd3 vd3 0 pwl(0 0 1u {vdd} 40u {vdd} 41u {vlow} 51u {vlow} 52u {vdd})
Xb3 vd3 0 ib1c ib2c agolf_bias
Vm1c ib1c l1c 0
XMl1c l1c l1c vd3 vd3 sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
Vm2c ib2c l2c 0
XMl2c l2c l2c vd3 vd3 sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* ZERO-CURRENT STATE
* The .ic holds the core's PMOS gates at VDD and NMOS gates at VSS at t = 0,
* a state that only the start-up circuit can leave.
Vdd4 vd4 0 {vdd}
Xb4 vd4 0 ib1d ib2d agolf_bias
Vm1d ib1d l1d 0
XMl1d l1d l1d vd4 vd4 sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
Vm2d ib2d l2d 0
XMl2d l2d l2d vd4 vd4 sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
.ic v(xb4.pb)={vdd} v(xb4.nb)=0 v(xb4.ncas)=0 v(xb4.nr)=0 v(l1d)={vdd} v(l2d)={vdd} v(ib1d)={vdd} v(ib2d)={vdd}

.control
save i(vm1d) i(vm10) i(vm1a) i(vm2a) i(vm1b) i(vm1c) i(vdd1) v(xb1.nr)

* OPERATING POINT
op
let op_current = -i(vm10)*1e6
echo "ib1_op_ua = $&op_current"

* FINAL CURRENTS
tran 20n 100u uic
let n = length(time)
let ramp10_ib1 = -i(vm1a)
let ramp10_ib2 = -i(vm2a)
let ramp1_ib1 = -i(vm1b)
let dip_ib1 = -i(vm1c)
let supply = -i(vdd1)
let ib1_final = ramp10_ib1[n-1]*1e6
let ib2_final = ramp10_ib2[n-1]*1e6
let supply_final = supply[n-1]*1e6
let vnr = v(xb1.nr)
let vnr_final = vnr[n-1]*1e3
echo "ib1_ua = $&ib1_final"
echo "ib2_ua = $&ib2_final"
echo "idd_ua = $&supply_final"
echo "vnr_mv = $&vnr_final"

* SETTLING
* A case settles at the last time IB1 is outside 5% of its value at 100 us,
* counted from the event's end. A final current under 5 uA is a dead bias
* and reads 1000. time_in is the first time inside the band, from the
* start of the supply's rise, to show how fast the current follows.
let final = ramp10_ib1[n-1]
let outside = abs(ramp10_ib1 - final) gt 0.05*abs(final)
let last_out = vecmax(time*outside)
let settle = last_out - 10u
if settle lt 0
  let settle = 0
end
let settle = settle*1e6
if final lt 5u
  let settle = 1000
end
echo "settle_ramp10_us = $&settle"
let time_in = (vecmin(time + 1*outside + 1*(time lt 0)) - 0)*1e6
echo "tin_ramp10_us = $&time_in"

let final = ramp1_ib1[n-1]
let outside = abs(ramp1_ib1 - final) gt 0.05*abs(final)
let last_out = vecmax(time*outside)
let settle = last_out - 1u
if settle lt 0
  let settle = 0
end
let settle = settle*1e6
if final lt 5u
  let settle = 1000
end
echo "settle_ramp1_us = $&settle"
let time_in = (vecmin(time + 1*outside + 1*(time lt 0)) - 0)*1e6
echo "tin_ramp1_us = $&time_in"

let final = dip_ib1[n-1]
let outside = abs(dip_ib1 - final) gt 0.05*abs(final)
let last_out = vecmax(time*outside)
let settle = last_out - 52u
if settle lt 0
  let settle = 0
end
let settle = settle*1e6
if final lt 5u
  let settle = 1000
end
echo "settle_dip_us = $&settle"
let time_in = (vecmin(time + 1*outside + 1*(time lt 51u)) - 51u)*1e6
echo "tin_dip_us = $&time_in"

let step_ib1 = -i(vm10)
let final = step_ib1[n-1]
let outside = abs(step_ib1 - final) gt 0.05*abs(final)
let settle = vecmax(time*outside)*1e6
if final lt 5u
  let settle = 1000
end
echo "settle_step_us = $&settle"

let dead_ib1 = -i(vm1d)
let final = dead_ib1[n-1]
let outside = abs(dead_ib1 - final) gt 0.05*abs(final)
let settle = vecmax(time*outside)*1e6
if final lt 5u
  let settle = 1000
end
echo "settle_dead_us = $&settle"

let dip_min = vecmin(dip_ib1)*1e6
echo "ib1_dip_min_ua = $&dip_min"
.endc
.end
