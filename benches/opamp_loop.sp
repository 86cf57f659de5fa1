AGOLF opamp_loop: phase margin of agolf_opamp in A2's lossless integrator by Tian's method, codes 0 and 31
.param rsw=1e12 dmv=0 dmvn=0 dmi=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias ibias 0 dc 10u

* INPUT RESISTORS from A1's outputs, held at VCM
XR2p vcm vgn 0 rppd w=2u l=77.12u b=0
XR2n vcm vgp 0 rppd w=2u l=77.12u b=0

* INTEGRATING CAPACITORS: the capacitor bank's fixed part (code 0), and
* through a bench switch (rsw) the 10.03 pF that code 31 adds, top plates at the outputs
XCfp1 outp vgn cap_cmim w=43.65u l=43.65u
XCfp2 outp vgn cap_cmim w=43.65u l=43.65u
XCfp3 outp vgn cap_cmim w=43.65u l=43.65u
XCfp4 outp vgn cap_cmim w=43.65u l=43.65u
XCcp1 outp swp cap_cmim w=57.8u l=57.8u
XCcp2 outp swp cap_cmim w=57.8u l=57.8u
Rswp swp vgn {rsw}
XCfn1 outn vgp cap_cmim w=43.65u l=43.65u
XCfn2 outn vgp cap_cmim w=43.65u l=43.65u
XCfn3 outn vgp cap_cmim w=43.65u l=43.65u
XCfn4 outn vgp cap_cmim w=43.65u l=43.65u
XCcn1 outn swn cap_cmim w=57.8u l=57.8u
XCcn2 outn swn cap_cmim w=57.8u l=57.8u
Rswn swn vgp {rsw}

* The integrator has no DC feedback of its own (A1 closes it in the filter).
* A huge inductor closes it at DC only: above 10 kHz it is over 60 Gohm.
Lfp outp vgn 1meg
Lfn outn vgp 1meg

* TIAN PROBES between each virtual ground and its op-amp input
Vap jp vgp dc 0
Vtp bp jp dc 0 ac {dmv}
Vbp bp inp dc 0
Itp 0 jp dc 0 ac {dmi}
Van jn vgn dc 0
Vtn bn jn dc 0 ac {dmvn}
Vbn bn inn dc 0
Itn 0 jn dc 0 ac {-dmi}

* LOADS: R3 to A1's virtual ground, the next stage (10 kohm to its virtual ground, 1 pF)
XR3p outp vcm 0 rppd w=2u l=77.12u b=0
XR3n outn vcm 0 rppd w=2u l=77.12u b=0
XRlp outp vcm 0 rppd w=2u l=77.12u b=0
XRln outn vcm 0 rppd w=2u l=77.12u b=0
Clp outp 0 1p
Cln outn 0 1p

Xdut vdd 0 inp inn outp outn vcm ibias cms cms cmc lcs lcs agolf_opamp

.control
set noaskquit
foreach code 0 31
  if $code = 0
    alterparam rsw = 1e12
  else
    alterparam rsw = 1e-3
  end
  alterparam dmv = 0
  alterparam dmvn = 0
  alterparam dmi = 0
  reset

  * operating point: a case off its live state gets no margin
  op
  let supply_ua = -i(vdd)*1e6
  let out_cm = (v(outp)+v(outn))/2
  let out_dm = v(outp)-v(outn)
  let in_cm = (v(inp)+v(inn))/2
  echo "case code $code: idd_ua = $&supply_ua, out_cm_v = $&out_cm, out_dm_v = $&out_dm, in_cm_v = $&in_cm"
  echo "idd_ua = $&supply_ua"
  echo "vout_cm_v = $&out_cm"
  set live = 1
  if abs(out_cm - v(vcm)) gt 0.05
    set live = 0
  end
  if abs(out_dm) gt 0.02
    set live = 0
  end
  if supply_ua lt 300
    set live = 0
  end
  if supply_ua gt 2000
    set live = 0
  end

  * run 1: voltage injection, antiphase on the two halves
  alterparam dmv = 0.5
  alterparam dmvn = -0.5
  alterparam dmi = 0
  reset
  ac dec 40 10k 2g
  let tv = -(v(jp)-v(jn))/(v(bp)-v(bn))
  set vplot = $curplot

  * run 2: current injection
  alterparam dmv = 0
  alterparam dmvn = 0
  alterparam dmi = 0.5
  reset
  ac dec 40 10k 2g
  let ti = (i(vap)-i(van))/(i(vbp)-i(vbn))
  let loop_gain = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_ph = 180/pi*cph(loop_gain)
  let ugf = -1
  let ph_ugf = 0
  meas ac ugf when loop_db=0 fall=last
  meas ac ph_ugf find loop_ph at=ugf
  let pm = -1
  if ugf gt 0
    let pm = 180 + ph_ugf
    if pm gt 180
      let pm = pm - 360
    end
    let ugf_mhz = ugf/1e6
    echo "case code $code: unity at $&ugf_mhz MHz"
  else
    echo "case code $code: no unity crossing of the loop gain, printed as -1"
  end
  if $live = 0
    echo "case code $code: operating point off its live state, printed as -1"
    let pm = -1
  end
  echo "pm_deg = $&pm"
end
.endc
.end
