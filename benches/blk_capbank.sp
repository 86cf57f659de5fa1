AGOLF blk_capbank: capacitance from A to B at every code, largest step, rise with code, branch Ron C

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

* CAPACITANCE PER CODE
let previous = 0
let step_max = 0
let rises = 1
let count = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let admittance = i(vb$code)
  let cap = abs(imag(admittance))/omega
  let c_$code = cap
  if count gt 0
    let step_pct = 100*(cap - previous)/previous
    if step_pct le 0
      let rises = 0
    end
    if abs(step_pct) gt step_max
      let step_max = abs(step_pct)
    end
  end
  let previous = cap
  let count = count + 1
end

* BRANCH SWITCHES
* A branch alone is Y(2^k) - Y(0), read as Ron in series with its capacitance.
let admittance_0 = i(vb0)
let ron_c_max = 0
foreach k 1 2 4 8 16
  let branch = 1/(i(vb$k) - admittance_0)
  let ron = abs(real(branch))
  let branch_c = 1/(omega*abs(imag(branch)))
  let tau = ron*branch_c*1e9
  echo "branch $k: ron = $&ron ohm cb = $&branch_c F tau = $&tau ns"
  if tau gt ron_c_max
    let ron_c_max = tau
  end
end

* FIGURES
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let cap_pf = c_$code*1e12
  echo "code $code: c = $&cap_pf pF"
end
let c0 = c_0*1e12
let c1 = c_1*1e12
let c14 = c_14*1e12
let c15 = c_15*1e12
let c16 = c_16*1e12
let c30 = c_30*1e12
let c31 = c_31*1e12
let cnom = 1e12/(2*pi*1e6*1e4)
let ratio0 = c0/cnom
let ratio31 = c31/cnom
echo "c_code0_pf = $&c0"
echo "c_code1_pf = $&c1"
echo "c_code14_pf = $&c14"
echo "c_code15_pf = $&c15"
echo "c_code16_pf = $&c16"
echo "c_code30_pf = $&c30"
echo "c_code31_pf = $&c31"
echo "c0_over_cnom = $&ratio0"
echo "c31_over_cnom = $&ratio31"
echo "step_max_pct = $&step_max"
echo "c_rises = $&rises"
echo "roncmax_ns = $&ron_c_max"
.endc
.end
