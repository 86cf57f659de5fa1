AGOLF blk_opamp: agolf_opamp as a lossy integrator with A2's loads (DC gain, GBW, loop phase margin, noise, a1 and a3)
.param rf=100k cint=16p rtgate=1e12 drive_p=0 drive_n=0 drive_i=0

* SUPPLY AND BIAS
* The op-amp has a supply source of its own, so idd_ua is its current alone.
* IB2 feeds a copy of the other op-amp's bias diode, as in the IP.
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vcm vcm 0 {vcm}
Xbias vdd 0 ibias ib2 agolf_bias
Xwib ibias 0 cparasitic c=60f   ; bias line from the top level
XMpb2 ib2 ib2 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
Xwib2 ib2 0 cparasitic c=60f

* DIFFERENTIAL SOURCE
Vd vd 0 dc 0 ac 0
Esp srcp vcm vd 0 0.5
Esn srcn vcm vd 0 -0.5
R2p srcp vgp 10k noisy=0
R2n srcn vgn 10k noisy=0

* INTEGRATOR
* Rf closes locally the DC path that A1 closes in the filter, so the
* integrator is lossy with a DC gain of -10.
Cip outn vgp {cint}
Cin outp vgn {cint}
Rfp outn vgp {rf} noisy=0
Rfn outp vgn {rf} noisy=0
Cwgp vgp 0 50f   ; wiring at the virtual ground
Cwgn vgn 0 50f

* LOOP PROBES
Vap jp vgp dc 0
Vtp bp jp dc 0 ac {drive_p}
Vbp bp inp dc 0
Itp 0 jp dc 0 ac {drive_i}
Van jn vgn dc 0
Vtn bn jn dc 0 ac {drive_n}
Vbn bn inn dc 0
Itn 0 jn dc 0 ac {-drive_i}

* LOADS
R3p outp vcm 10k noisy=0   ; R3 to A1's virtual ground
R3n outn vcm 10k noisy=0
Rnsp outp vcm 10k noisy=0  ; next stage
Rnsn outn vcm 10k noisy=0
Cnsp outp 0 1p
Cnsn outn 0 1p
Rtgp outp atbp {rtgate} noisy=0   ; test tgate, 1 kohm in test mode
Rtgn outn atbn {rtgate} noisy=0
Ctsp atbp 0 10p
Ctsn atbn 0 10p
Rtsp atbp 0 1meg noisy=0
Rtsn atbn 0 1meg noisy=0

* DEVICE UNDER TEST
Xdut vdda 0 inp inn outp outn vcm ibias cms cms cmc lcs lcs agolf_opamp

.control
set noaskquit

* OPERATING POINT
op
let supply_ua = -i(vdda)*1e6
echo "idd_ua = $&supply_ua"
let out_cm = (v(outp)+v(outn))/2
let in_cm = (v(inp)+v(inn))/2
echo "vout_cm_v = $&out_cm"
echo "vin_cm_v = $&in_cm"
print v(xdut.x1p) v(xdut.x1n) v(lcs) v(xdut.tail) v(cmc) v(cms) v(ibias)

* INPUT NOISE
* The bench parts are noiseless. dec 10 from 200 Hz puts 2k, 20k, 200k and 2M
* at indices 10, 20, 30 and 40.
alterparam drive_p=1
reset
noise v(outp,outn) vtp dec 10 200 20meg
setplot noise1
let noise_nv = inoise_spectrum*1e9
let freq_200k = frequency[30]
let noise_200k = noise_nv[30]
let noise_20k = noise_nv[20]
let noise_2m = noise_nv[40]
let noise_2k = noise_nv[10]
echo "noise_f_check_hz = $&freq_200k"
echo "en_2k_nv = $&noise_2k"
echo "en_20k_nv = $&noise_20k"
echo "en_200k_nv = $&noise_200k"
echo "en_2m_nv = $&noise_2m"
setplot op1
alterparam drive_p=0
reset

* DIFFERENTIAL LOOP
* Tian's method: T = (Tv Ti - 1)/(Tv + Ti + 2), from one run with the voltage
* probes driven in antiphase and one with the current probes. Codes 0, 14 and
* 31 (11.5, 16 and 21.5 pF), normal mode and test mode.
set pm_min = 1000
set case_index = 0
foreach rgate 1e12 1e3
 foreach cap 11.5p 16p 21.5p
  alterparam cint=$cap
  alterparam rtgate=$rgate
  alterparam drive_p=0.5
  alterparam drive_n=-0.5
  alterparam drive_i=0
  reset
  ac dec 40 10 1g
  let voltage_ratio = -(v(jp)-v(jn))/(v(bp)-v(bn))
  let open_loop = (v(outp)-v(outn))/(v(inp)-v(inn))
  let open_loop_db = db(open_loop)
  meas ac gbw when open_loop_db=0
  meas ac gain_500k find open_loop_db at=500e3
  meas ac gain_dc find open_loop_db at=10
  let gbw_meg = gbw/1e6
  set gbw_value = $&gbw_meg
  set gain_500k_value = $&gain_500k
  set gain_dc_value = $&gain_dc
  set voltage_plot = $curplot
  alterparam drive_p=0
  alterparam drive_n=0
  alterparam drive_i=0.5
  reset
  ac dec 40 10 1g
  let current_ratio = (i(vap)-i(van))/(i(vbp)-i(vbn))
  let loop_gain = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  meas ac unity_freq when loop_db=0
  meas ac unity_phase find loop_phase at=unity_freq
  meas ac loop_500k find loop_db at=500e3
  meas ac freq_180 when loop_phase=-180
  meas ac loop_180 find loop_db at=freq_180
  let gain_margin = -loop_180
  let margin = 180 + unity_phase
  if margin > 180
   let margin = margin - 360
  end
  let unity_meg = unity_freq/1e6
  echo "case cint=$cap rtg=$rgate: ugf_mhz=$&unity_meg pm_deg=$&margin gbw_mhz=$gbw_value loop500k_db=$&loop_500k gm_db=$&gain_margin a500k_db=$gain_500k_value adc_db=$gain_dc_value"
  if margin < $pm_min
   set pm_min = $&margin
  end
  if $case_index = 1
   set pm_nominal = $&margin
   set gbw_nominal = $gbw_value
   set unity_nominal = $&unity_meg
   set gain_dc_nominal = $gain_dc_value
   set loop_500k_nominal = $&loop_500k
  end
  let next_case = $case_index + 1
  set case_index = $&next_case
 end
end
echo "dc_gain_db = $gain_dc_nominal"
echo "gbw_mhz = $gbw_nominal"
echo "ugf_dm_mhz = $unity_nominal"
echo "pm_dm_deg = $pm_nominal"
echo "pm_dm_min_deg = $pm_min"
echo "loop_500k_db = $loop_500k_nominal"

* DC TRANSFER
* Closed loop and loaded: fit vid = b1 vod + b3 vod^3, then a1 and a3 of vod(vid).
alterparam cint=16p
alterparam rtgate=1e12
alterparam drive_p=0
alterparam drive_n=0
alterparam drive_i=0
reset
dc vd -0.03 0.03 0.001
let x = v(inp)-v(inn)
let y = v(outp)-v(outn)
let n = length(y)
let s2 = mean(y*y)*n
let s4 = mean(y*y*y*y)*n
let s6 = mean(y*y*y*y*y*y)*n
let sx1 = mean(x*y)*n
let sx3 = mean(x*y*y*y)*n
let det = s2*s6 - s4*s4
let b1 = (sx1*s6 - sx3*s4)/det
let b3 = (s2*sx3 - s4*sx1)/det
let a1 = 1/b1
let a3 = -b3/(b1*b1*b1*b1)
let vod_max = vecmax(y)
echo "a1 = $&a1"
echo "a3 = $&a3"
echo "vod_max_v = $&vod_max"

* SWING EDGE
* Incremental gain at the sweep's ends (each output at 0.30 +- 0.15 V) against the middle.
let incremental = deriv(y)/deriv(x)
let middle = floor(length(incremental)/2)
let gain_middle = db(abs(incremental[middle]))
let edge_low = db(abs(incremental[1])) - gain_middle
let edge_high = db(abs(incremental[length(incremental)-2])) - gain_middle
let vout_min = vecmin(v(outp))
echo "gain_edge_lo_db = $&edge_low"
echo "gain_edge_hi_db = $&edge_high"
echo "vout_min_v = $&vout_min"
.endc
.end
