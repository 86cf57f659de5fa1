AGOLF capbank: capacitance from A to B at every code, each step, the range and the switches' Ron C

* SUPPLY AND LEVELS
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* ONE BANK A CODE
* A is driven, B sits at VCM like the virtual ground, and the current in B's
* source gives the bank's admittance. D0 is the LSB.
Va a 0 dc {vcm} ac 1
Vb0 b0 0 dc {vcm} ac 0
Xcb0 a b0 lo lo lo lo lo vdd 0 agolf_capbank
Vb1 b1 0 dc {vcm} ac 0
Xcb1 a b1 hi lo lo lo lo vdd 0 agolf_capbank
Vb2 b2 0 dc {vcm} ac 0
Xcb2 a b2 lo hi lo lo lo vdd 0 agolf_capbank
Vb3 b3 0 dc {vcm} ac 0
Xcb3 a b3 hi hi lo lo lo vdd 0 agolf_capbank
Vb4 b4 0 dc {vcm} ac 0
Xcb4 a b4 lo lo hi lo lo vdd 0 agolf_capbank
Vb5 b5 0 dc {vcm} ac 0
Xcb5 a b5 hi lo hi lo lo vdd 0 agolf_capbank
Vb6 b6 0 dc {vcm} ac 0
Xcb6 a b6 lo hi hi lo lo vdd 0 agolf_capbank
Vb7 b7 0 dc {vcm} ac 0
Xcb7 a b7 hi hi hi lo lo vdd 0 agolf_capbank
Vb8 b8 0 dc {vcm} ac 0
Xcb8 a b8 lo lo lo hi lo vdd 0 agolf_capbank
Vb9 b9 0 dc {vcm} ac 0
Xcb9 a b9 hi lo lo hi lo vdd 0 agolf_capbank
Vb10 b10 0 dc {vcm} ac 0
Xcb10 a b10 lo hi lo hi lo vdd 0 agolf_capbank
Vb11 b11 0 dc {vcm} ac 0
Xcb11 a b11 hi hi lo hi lo vdd 0 agolf_capbank
Vb12 b12 0 dc {vcm} ac 0
Xcb12 a b12 lo lo hi hi lo vdd 0 agolf_capbank
Vb13 b13 0 dc {vcm} ac 0
Xcb13 a b13 hi lo hi hi lo vdd 0 agolf_capbank
Vb14 b14 0 dc {vcm} ac 0
Xcb14 a b14 lo hi hi hi lo vdd 0 agolf_capbank
Vb15 b15 0 dc {vcm} ac 0
Xcb15 a b15 hi hi hi hi lo vdd 0 agolf_capbank
Vb16 b16 0 dc {vcm} ac 0
Xcb16 a b16 lo lo lo lo hi vdd 0 agolf_capbank
Vb17 b17 0 dc {vcm} ac 0
Xcb17 a b17 hi lo lo lo hi vdd 0 agolf_capbank
Vb18 b18 0 dc {vcm} ac 0
Xcb18 a b18 lo hi lo lo hi vdd 0 agolf_capbank
Vb19 b19 0 dc {vcm} ac 0
Xcb19 a b19 hi hi lo lo hi vdd 0 agolf_capbank
Vb20 b20 0 dc {vcm} ac 0
Xcb20 a b20 lo lo hi lo hi vdd 0 agolf_capbank
Vb21 b21 0 dc {vcm} ac 0
Xcb21 a b21 hi lo hi lo hi vdd 0 agolf_capbank
Vb22 b22 0 dc {vcm} ac 0
Xcb22 a b22 lo hi hi lo hi vdd 0 agolf_capbank
Vb23 b23 0 dc {vcm} ac 0
Xcb23 a b23 hi hi hi lo hi vdd 0 agolf_capbank
Vb24 b24 0 dc {vcm} ac 0
Xcb24 a b24 lo lo lo hi hi vdd 0 agolf_capbank
Vb25 b25 0 dc {vcm} ac 0
Xcb25 a b25 hi lo lo hi hi vdd 0 agolf_capbank
Vb26 b26 0 dc {vcm} ac 0
Xcb26 a b26 lo hi lo hi hi vdd 0 agolf_capbank
Vb27 b27 0 dc {vcm} ac 0
Xcb27 a b27 hi hi lo hi hi vdd 0 agolf_capbank
Vb28 b28 0 dc {vcm} ac 0
Xcb28 a b28 lo lo hi hi hi vdd 0 agolf_capbank
Vb29 b29 0 dc {vcm} ac 0
Xcb29 a b29 hi lo hi hi hi vdd 0 agolf_capbank
Vb30 b30 0 dc {vcm} ac 0
Xcb30 a b30 lo hi hi hi hi vdd 0 agolf_capbank
Vb31 b31 0 dc {vcm} ac 0
Xcb31 a b31 hi hi hi hi hi vdd 0 agolf_capbank

.control
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cnom = 1/(omega*1e4)
let rc_nom = 1e4*cnom

* CAPACITANCE PER CODE
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c_$code = imag(i(vb$code))/omega
  let cap_pf = c_$code*1e12
  echo "code $code: c = $&cap_pf pF"
end

* STEPS
let previous = c_0
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let step = 100*(c_$code - previous)/previous
  echo "step_pct = $&step"
  let previous = c_$code
end

* BRANCH SWITCHES
* A branch alone is Y(2^k) - Y(0), read as Ron in series with its capacitance.
let rc_max = 0
foreach k 1 2 4 8 16
  let branch = 1/(i(vb$k) - i(vb0))
  let ron = real(branch)
  let branch_c = -1/(omega*imag(branch))
  let tau_ns = ron*branch_c*1e9
  echo "branch $k: ron = $&ron ohm cb = $&branch_c F tau = $&tau_ns ns"
  if ron*branch_c gt rc_max
    let rc_max = ron*branch_c
  end
end
let rc_pct = 100*rc_max/rc_nom
echo "switch_rc_pct = $&rc_pct"

* RANGE
let c0_rel = c_0/cnom
let c31_rel = c_31/cnom
echo "c0_rel = $&c0_rel"
echo "c31_rel = $&c31_rel"
.endc
.end
