AGOLF blk_opamp: agolf_opamp as a lossy integrator (A2's loads): DC gain, GBW, DM loop PM (Tian), supply current, noise, a1/a3
* Bench-only parts: supplies, the 10 uA bias sink, the differential source, ideal noiseless
* stand-ins for the filter's resistors and integrating capacitor, and Tian's probes at the inputs.
* Per side: R2 = 10 kohm from the source to the virtual ground VG, Cint (16 pF; 11.5 and 21.5 pF
* for codes 0 and 31) and Rf = 100 kohm (the DC path that A1 closes in the filter, here local so
* the integrator is lossy; DC closed-loop gain -10) from the opposite output to VG; the output
* drives R3 = 10 kohm to A1's virtual ground (VCM), the next stage (10 kohm to VCM + 1 pF) and, in
* test mode, the tester (1 kohm tgate, 10 pF, 1 Mohm). DC load per side 4.8 kohm: between A2's
* 5 kohm and A1's 4.1 kohm (RQ || R2). VG also carries 50 fF of wiring; the pair's ~2 pF is the DUT's.
.param rf=100k cint=16p rtg=1e12 dmv=0 dmi=0 dmvn=0
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias ibias 0 dc 10u
* differential source: one source, two bench-only controlled halves at vcm +- vd/2
Vd vd 0 dc 0 ac 0
Esp srcp vcm vd 0 0.5
Esn srcn vcm vd 0 -0.5
R2p srcp vgp 10k noisy=0
R2n srcn vgn 10k noisy=0
* integrating capacitor and lossy path: OUTN -> VGP, OUTP -> VGN (OUTP is in phase with INP)
Cip outn vgp {cint}
Cin outp vgn {cint}
Rfp outn vgp {rf} noisy=0
Rfn outp vgn {rf} noisy=0
Cwgp vgp 0 50f
Cwgn vgn 0 50f
* Tian probes between each virtual ground and its op-amp input (0 V, 0 A in every other analysis)
Vap jp vgp dc 0
Vtp bp jp dc 0 ac {dmv}
Vbp bp inp dc 0
Itp 0 jp dc 0 ac {dmi}
Van jn vgn dc 0
Vtn bn jn dc 0 ac {dmvn}
Vbn bn inn dc 0
Itn 0 jn dc 0 ac {-dmi}
* loads: R3 to A1's virtual ground, next stage, tester through the test tgate
R3p outp vcm 10k noisy=0
R3n outn vcm 10k noisy=0
Rnsp outp vcm 10k noisy=0
Rnsn outn vcm 10k noisy=0
Cnsp outp 0 1p
Cnsn outn 0 1p
Rtgp outp atbp {rtg} noisy=0
Rtgn outn atbn {rtg} noisy=0
Ctsp atbp 0 10p
Ctsn atbn 0 10p
Rtsp atbp 0 1meg noisy=0
Rtsn atbn 0 1meg noisy=0
Xdut vdd 0 inp inn outp outn vcm ibias cms cms cmc lcs lcs agolf_opamp
.control
set noaskquit
op
let idd = -i(vdd)*1e6
echo "idd_ua = $&idd"
let vocm = (v(outp)+v(outn))/2
let vicm = (v(inp)+v(inn))/2
echo "vout_cm_v = $&vocm"
echo "vin_cm_v = $&vicm"
print v(xdut.x1p) v(xdut.x1n) v(lcs) v(xdut.tail) v(cmc) v(cms) v(ibias)

* ---- input-referred noise of the op-amp: series source at INP (bench parts are noiseless);
* points at 2k, 20k, 200k, 2M (indices 10, 20, 30, 40)
alterparam dmv=1
reset
noise v(outp,outn) vtp dec 10 200 20meg
setplot noise1
let en = inoise_spectrum*1e9
let f200 = frequency[30]
let en200 = en[30]
let en20 = en[20]
let en2m = en[40]
let en2k = en[10]
echo "noise_f_check_hz = $&f200"
echo "en_2k_nv = $&en2k"
echo "en_20k_nv = $&en20"
echo "en_200k_nv = $&en200"
echo "en_2m_nv = $&en2m"
setplot op1
alterparam dmv=0
reset

* ---- DM loop by Tian's method, codes 0 (11.5 pF), nominal (16 pF), 31 (21.5 pF); normal and test mode
* Tv = -vdm(VG side)/vdm(input side) with the voltage probes driven (+-0.5);
* Ti = idm(into VG side)/idm(into input side) with the current probes driven; T = (Tv*Ti-1)/(Tv+Ti+2).
set pmmin = 1000
set kcase = 0
foreach rt 1e12 1e3
 foreach cc 11.5p 16p 21.5p
  alterparam cint=$cc
  alterparam rtg=$rt
  alterparam dmv=0.5
  alterparam dmvn=-0.5
  alterparam dmi=0
  reset
  ac dec 40 10 1g
  let tv = -(v(jp)-v(jn))/(v(bp)-v(bn))
  let aol = (v(outp)-v(outn))/(v(inp)-v(inn))
  let aoldb = db(aol)
  meas ac gbw when aoldb=0
  meas ac a500k find aoldb at=500e3
  meas ac adc find aoldb at=10
  let gbwm = gbw/1e6
  set gbwv = $&gbwm
  set a500v = $&a500k
  set adcv = $&adc
  set pv = $curplot
  alterparam dmv=0
  alterparam dmvn=0
  alterparam dmi=0.5
  reset
  ac dec 40 10 1g
  let ti = (i(vap)-i(van))/(i(vbp)-i(vbn))
  let tt = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tdb = db(tt)
  let tph = 180/pi*cph(tt)
  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  meas ac t500k find tdb at=500e3
  meas ac f180 when tph=-180
  meas ac t180 find tdb at=f180
  let gmarg = -t180
  let pm = 180 + phu
  if pm > 180
   let pm = pm - 360
  end
  let ugfm = ugf/1e6
  echo "case cint=$cc rtg=$rt: ugf_mhz=$&ugfm pm_deg=$&pm gbw_mhz=$gbwv loop500k_db=$&t500k gm_db=$&gmarg a500k_db=$a500v adc_db=$adcv"
  if pm < $pmmin
   set pmmin = $&pm
  end
  if $kcase = 1
   set pmnom = $&pm
   set gbwnom = $gbwv
   set ugfnom = $&ugfm
   set adcnom = $adcv
   set t500nom = $&t500k
  end
  let kk = $kcase + 1
  set kcase = $&kk
 end
end
echo "dc_gain_db = $adcnom"
echo "gbw_mhz = $gbwnom"
echo "ugf_dm_mhz = $ugfnom"
echo "pm_dm_deg = $pmnom"
echo "pm_dm_min_deg = $pmmin"
echo "loop_500k_db = $t500nom"

* ---- DC transfer (closed loop, loaded): fit vid = b1*vod + b3*vod^3, then a1, a3 of vod(vid)
alterparam cint=16p
alterparam rtg=1e12
alterparam dmv=0
alterparam dmvn=0
alterparam dmi=0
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
let voutmax = vecmax(y)
echo "a1 = $&a1"
echo "a3 = $&a3"
echo "vod_max_v = $&voutmax"
* incremental op-amp gain at the sweep's ends (each output at 0.30 +- 0.15 V) against the centre
let ainc = deriv(y)/deriv(x)
let nh = floor(length(ainc)/2)
let ac0 = db(abs(ainc[nh]))
let alo = db(abs(ainc[1])) - ac0
let ahi = db(abs(ainc[length(ainc)-2])) - ac0
let vminp = vecmin(v(outp))
echo "gain_edge_lo_db = $&alo"
echo "gain_edge_hi_db = $&ahi"
echo "vout_min_v = $&vminp"
.endc
.end
