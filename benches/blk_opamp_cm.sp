AGOLF blk_opamp_cm: agolf_opamp output CM loop phase margin (broken at CMS-CMI), error-amp sign with CMS at VDD, headroom at 0.38 V input CM
.param rf=100k cint=16p rtgate=1e12 drive_v=0 drive_i=0

* SUPPLY AND BIAS
* IB2 feeds a copy of the other op-amp's bias diode, as in the IP.
Vdd vdd 0 {vdd}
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
Cip outn vgp {cint}
Cin outp vgn {cint}
Rfp outn vgp {rf} noisy=0   ; lossy, as in blk_opamp
Rfn outp vgn {rf} noisy=0
Cwgp vgp 0 50f
Cwgn vgn 0 50f
Vap jp vgp dc 0
Vtp bp jp dc 0
Vbp bp inp dc 0
Van jn vgn dc 0
Vtn bn jn dc 0
Vbn bn inn dc 0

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

* CM LOOP PROBE
Vcp jc cms dc 0
Vct bc jc dc 0 ac {drive_v}
Vci bc cmi dc 0
Ict 0 jc dc 0 ac {drive_i}

* DEVICE UNDER TEST
Xdut vdd 0 inp inn outp outn vcm ibias cms cmi cmc lcs lcs agolf_opamp

* SIGN CHECK
* CMI is tied to VDD, so CMC must go to its pull-down end and take the outputs low.
* This op-amp and the next each have an agolf_bias of their own.
Xbchk vdd 0 ibchk ibchk2 agolf_bias
XMpbchk ibchk2 ibchk2 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
Xchk vdd 0 vcm vcm ochkp ochkn vcm ibchk cmschk vdd cmcchk lcschk lcschk agolf_opamp
Rchkp ochkp vcm 5k noisy=0
Rchkn ochkn vcm 5k noisy=0

* INPUT CM AT 0.38 V
Vicm icm 0 0.38
Vidm idm 0 dc 0 ac 1
Eicp icp icm idm 0 0.5
Eicn icn icm idm 0 -0.5
Xbicm vdd 0 ibicm ibicm2 agolf_bias
XMpbicm ibicm2 ibicm2 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
Xicm vdd 0 icp icn oicp oicn vcm ibicm cmsicm cmsicm cmcicm lcsicm lcsicm agolf_opamp
Ricp oicp vcm 5k noisy=0   ; A2's DC load, open loop
Ricn oicn vcm 5k noisy=0

.control
set noaskquit

* OPERATING POINT
op
let cmc_check = v(cmcchk)
let out_check = (v(ochkp)+v(ochkn))/2
echo "cmc_at_cms_vdd_v = $&cmc_check"
echo "vout_at_cms_vdd_v = $&out_check"
let tail_vsd = v(vdd) - v(xicm.tail)
let out_cm = (v(oicp)+v(oicn))/2
echo "tail_vsd_cm038_v = $&tail_vsd"
echo "vout_cm_cm038_v = $&out_cm"
let out_cm = (v(outp)+v(outn))/2
echo "vout_cm_v = $&out_cm"
ac dec 1 10 100
let gain_cm038 = db((v(oicp)-v(oicn))/(v(icp)-v(icn)))
let gain_cm038_dc = gain_cm038[0]
echo "dc_gain_cm038_db = $&gain_cm038_dc"

* CM LOOP
* Tian's method: Tv = -v(CMS side)/v(CMI side), Ti = i(into CMS side)/i(into CMI side),
* T = (Tv Ti - 1)/(Tv + Ti + 2). Codes 0, 14 and 31, normal mode and test mode.
set pm_min = 1000
set case_index = 0
foreach rgate 1e12 1e3
 foreach cap 11.5p 16p 21.5p
  alterparam cint=$cap
  alterparam rtgate=$rgate
  alterparam drive_v=1
  alterparam drive_i=0
  reset
  ac dec 40 10 1g
  let voltage_ratio = -v(jc)/v(bc)
  set voltage_plot = $curplot
  alterparam drive_v=0
  alterparam drive_i=1
  reset
  ac dec 40 10 1g
  let current_ratio = i(vcp)/i(vci)
  let loop_gain = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  let loop_low = loop_db[0]
  meas ac unity_freq when loop_db=0
  meas ac unity_phase find loop_phase at=unity_freq
  meas ac freq_180 when loop_phase=-180
  meas ac loop_180 find loop_db at=freq_180
  let gain_margin = -loop_180
  let margin = 180 + unity_phase
  if margin > 180
   let margin = margin - 360
  end
  let unity_meg = unity_freq/1e6
  echo "case cint=$cap rtg=$rgate: ugf_cm_mhz=$&unity_meg pm_cm_deg=$&margin gm_db=$&gain_margin t_dc_db=$&loop_low"
  if margin < $pm_min
   set pm_min = $&margin
  end
  if $case_index = 1
   set pm_nominal = $&margin
   set unity_nominal = $&unity_meg
   set loop_low_nominal = $&loop_low
  end
  let next_case = $case_index + 1
  set case_index = $&next_case
 end
end
echo "pm_cm_deg = $pm_nominal"
echo "pm_cm_min_deg = $pm_min"
echo "ugf_cm_mhz = $unity_nominal"
echo "loop_cm_dc_db = $loop_low_nominal"
.endc
.end
