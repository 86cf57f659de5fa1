AGOLF opamp_loop: phase margins of agolf_opamp in A2's lossless integrator by Tian's method, differential and both CM loops, codes 0 and 31
.param rsw=1e12 dmv=0 dmvn=0 dmi=0 cmv=0 cmi=0 lcv=0 lci=0

* SUPPLY AND BIAS
* The op-amp has a supply source of its own, so idd_ua is its current alone.
* IB2 feeds a copy of the other op-amp's bias diode, as in the IP.
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vcm vcm 0 {vcm}
Xbias vdd 0 ib1 ib2 agolf_bias
Vib ibias ib1 dc 0   ; reads the op-amp's IBIAS current
Xwib ibias 0 cparasitic c=60f   ; bias line from the top level
XMpb2 ib2 ib2 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
Xwib2 ib2 0 cparasitic c=60f

* INPUT RESISTORS from A1's outputs, held at VCM
XR2p vcm vgn 0 rppd w=4u l=154.05u b=0
XR2n vcm vgp 0 rppd w=4u l=154.05u b=0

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

* DIFFERENTIAL PROBES between each virtual ground and its op-amp input
Vap jp vgp dc 0
Vtp bp jp dc 0 ac {dmv}
Vbp bp inp dc 0
Itp 0 jp dc 0 ac {dmi}
Van jn vgn dc 0
Vtn bn jn dc 0 ac {dmvn}
Vbn bn inn dc 0
Itn 0 jn dc 0 ac {-dmi}

* OUTPUT CM PROBE, CMS to CMI
Vcs jc cms dc 0
Vct bc jc dc 0 ac {cmv}
Vci bc cmi dc 0
Ici 0 jc dc 0 ac {cmi}

* FIRST-STAGE CM PROBE, LCS to LCG
Vls jl lcs dc 0
Vlt bl jl dc 0 ac {lcv}
Vlg bl lcg dc 0
Ilg 0 jl dc 0 ac {lci}

* LOADS: R3 to A1's virtual ground, the next stage (10 kohm to its virtual ground, 1 pF)
XR3p outp vcm 0 rppd w=4u l=154.05u b=0
XR3n outn vcm 0 rppd w=4u l=154.05u b=0
XRlp outp vcm 0 rppd w=2u l=77.12u b=0
XRln outn vcm 0 rppd w=2u l=77.12u b=0
Clp outp 0 1p
Cln outn 0 1p

Xdut vdda 0 inp inn outp outn vcm ibias cms cmi cmc lcs lcg agolf_opamp

* OPERATING-POINT GUESS on ports and the bias's labelled nets
.nodeset v(outp)={vcm} v(outn)={vcm} v(cms)={vcm} v(cmc)=0.35 v(lcs)=0.33
.nodeset v(ibias)={vdd-0.47} v(ib2)={vdd-0.47}
.nodeset v(xbias.nb)=0.34 v(xbias.pb)={vdd-0.59} v(xbias.nr)=0.07 v(xbias.ncas)=0.70 v(xbias.nx)=0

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
  alterparam cmv = 0
  alterparam cmi = 0
  alterparam lcv = 0
  alterparam lci = 0
  reset

  * LIVE STATE
  * The window scales with the IBIAS current that agolf_bias gives at the corner:
  * the first stage and the error amplifier alone draw 15 times IBIAS.
  op
  let supply_ua = -i(vdda)*1e6
  let bias_ua = i(vib)*1e6
  let supply_ratio = supply_ua/bias_ua
  let out_cm = (v(outp)+v(outn))/2
  let out_dm = v(outp)-v(outn)
  let in_cm = (v(inp)+v(inn))/2
  echo "case code $code: idd_ua = $&supply_ua, ibias_ua = $&bias_ua, idd/ibias = $&supply_ratio, out_cm_v = $&out_cm, out_dm_v = $&out_dm, in_cm_v = $&in_cm, lcs_v = $&v(lcs), cmc_v = $&v(cmc)"
  echo "idd_ua = $&supply_ua"
  echo "ibias_ua = $&bias_ua"
  echo "vout_cm_v = $&out_cm"
  set live = 1
  if bias_ua lt 1
    set live = 0
  end
  if supply_ratio lt 20
    set live = 0
  end
  if supply_ratio gt 150
    set live = 0
  end
  if abs(out_cm - v(vcm)) gt 0.05
    set live = 0
  end
  if abs(out_dm) gt 0.02
    set live = 0
  end

  foreach loop 1 2 3

    * VOLTAGE INJECTION
    if $loop = 1
      alterparam dmv = 0.5
      alterparam dmvn = -0.5
    end
    if $loop = 2
      alterparam cmv = 1
    end
    if $loop = 3
      alterparam lcv = 1
    end
    reset
    ac dec 40 10k 2g
    if $loop = 1
      let tv = -(v(jp)-v(jn))/(v(bp)-v(bn))
    end
    if $loop = 2
      let tv = -v(jc)/v(bc)
    end
    if $loop = 3
      let tv = -v(jl)/v(bl)
    end
    set vplot = $curplot
    alterparam dmv = 0
    alterparam dmvn = 0
    alterparam cmv = 0
    alterparam lcv = 0

    * CURRENT INJECTION
    if $loop = 1
      alterparam dmi = 0.5
    end
    if $loop = 2
      alterparam cmi = 1
    end
    if $loop = 3
      alterparam lci = 1
    end
    reset
    ac dec 40 10k 2g
    if $loop = 1
      let ti = (i(vap)-i(van))/(i(vbp)-i(vbn))
    end
    if $loop = 2
      let ti = i(vcs)/i(vci)
    end
    if $loop = 3
      let ti = i(vls)/i(vlg)
    end
    alterparam dmi = 0
    alterparam cmi = 0
    alterparam lci = 0

    * MARGIN
    * T = (Tv Ti - 1)/(Tv + Ti + 2); a case with no crossing, or off its live state, prints -1.
    let loop_gain = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    let loop_db = db(loop_gain)
    let loop_ph = 180/pi*cph(loop_gain)
    let loop_low_db = loop_db[0]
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
      echo "case code $code loop $loop: unity at $&ugf_mhz MHz, $&loop_low_db dB at 10 kHz"
    else
      echo "case code $code loop $loop: no unity crossing of the loop gain, printed as -1"
    end
    if $live = 0
      echo "case code $code loop $loop: operating point off its live state, printed as -1"
      let pm = -1
    end
    if $loop = 1
      echo "pm_deg = $&pm"
    end
    if $loop = 2
      echo "pm_cm_deg = $&pm"
    end
    if $loop = 3
      echo "pm_lcm_deg = $&pm"
    end
    destroy all
  end
end
.endc
.end
