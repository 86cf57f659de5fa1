AGOLF blk_opamp_cm: agolf_opamp CMFB loop PM (Tian, broken at CMS-CMI), CMS-at-VDD sign check, input CM 0.38 V headroom
* Same lossy-integrator bench as blk_opamp (A2's loads, Cint 11.5/16/21.5 pF, tester in test mode);
* the CMFB loop is broken between CMS and CMI by a bench-only Tian probe. Two more bench-only
* copies of the cell: Xchk with CMI forced to VDD (the error amp's sign: CMC must go to its
* pull-down extreme and pull the outputs down), Xicm with both inputs at 0.38 V (open loop).
.param rf=100k cint=16p rtg=1e12 cmv=0 cmia=0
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
* the virtual grounds join the op-amp inputs (the DM probes of blk_opamp, here plain wires)
Vap jp vgp dc 0
Vtp bp jp dc 0
Vbp bp inp dc 0

Van jn vgn dc 0
Vtn bn jn dc 0
Vbn bn inn dc 0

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
* CMFB loop probe: CMS (averaging midpoint, return side) -> CMI (error-amp input, forward side)
Vcp jc cms dc 0
Vct bc jc dc 0 ac {cmv}
Vci bc cmi dc 0
Ict 0 jc dc 0 ac {cmia}
Xdut vdd 0 inp inn outp outn vcm ibias cms cmi cmc lcs lcs agolf_opamp
* sign check: CMI at VDD (as if CMS were at VDD)
Ibchk ibchk 0 dc 10u
Xchk vdd 0 vcm vcm ochkp ochkn vcm ibchk cmschk vdd cmcchk lcschk lcschk agolf_opamp
Rchkp ochkp vcm 5k noisy=0
Rchkn ochkn vcm 5k noisy=0
* input CM 0.38 V, open loop, outputs on A2's DC load (5 kohm per side); DM ac for the gain there
Vicm icm 0 0.38
Vidm idm 0 dc 0 ac 1
Eicp icp icm idm 0 0.5
Eicn icn icm idm 0 -0.5
Ibicm ibicm 0 dc 10u
Xicm vdd 0 icp icn oicp oicn vcm ibicm cmsicm cmsicm cmcicm lcsicm lcsicm agolf_opamp
Ricp oicp vcm 5k noisy=0
Ricn oicn vcm 5k noisy=0
.control
set noaskquit
op
let vx = v(cmcchk)
let vo = (v(ochkp)+v(ochkn))/2
echo "cmc_at_cms_vdd_v = $&vx"
echo "vout_at_cms_vdd_v = $&vo"
let vsd = v(vdd) - v(xicm.tail)
let vocm = (v(oicp)+v(oicn))/2
echo "tail_vsd_cm038_v = $&vsd"
echo "vout_cm_cm038_v = $&vocm"
let vocm = (v(outp)+v(outn))/2
echo "vout_cm_v = $&vocm"
ac dec 1 10 100
let g = db((v(oicp)-v(oicn))/(v(icp)-v(icn)))
let g0 = g[0]
echo "dc_gain_cm038_db = $&g0"

* ---- CMFB loop by Tian's method: Tv = -v(CMS side)/v(CMI side), Ti = i(into CMS side)/i(into CMI side)
set pmmin = 1000
set kcase = 0
foreach rt 1e12 1e3
 foreach cc 11.5p 16p 21.5p
  alterparam cint=$cc
  alterparam rtg=$rt
  alterparam cmv=1
  alterparam cmia=0
  reset
  ac dec 40 10 1g
  let tv = -v(jc)/v(bc)
  set pv = $curplot
  alterparam cmv=0
  alterparam cmia=1
  reset
  ac dec 40 10 1g
  let ti = i(vcp)/i(vci)
  let tt = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tdb = db(tt)
  let tph = 180/pi*cph(tt)
  let t0 = tdb[0]
  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  meas ac f180 when tph=-180
  meas ac t180 find tdb at=f180
  let gmarg = -t180
  let pm = 180 + phu
  if pm > 180
   let pm = pm - 360
  end
  let ugfm = ugf/1e6
  echo "case cint=$cc rtg=$rt: ugf_cm_mhz=$&ugfm pm_cm_deg=$&pm gm_db=$&gmarg t_dc_db=$&t0"
  if pm < $pmmin
   set pmmin = $&pm
  end
  if $kcase = 1
   set pmnom = $&pm
   set ugfnom = $&ugfm
   set t0nom = $&t0
  end
  let kk = $kcase + 1
  set kcase = $&kk
 end
end
echo "pm_cm_deg = $pmnom"
echo "pm_cm_min_deg = $pmmin"
echo "ugf_cm_mhz = $ugfnom"
echo "loop_cm_dc_db = $t0nom"
.endc
.end
