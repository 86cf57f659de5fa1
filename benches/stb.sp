AGOLF stb: phase margin of each integrator loop and of each op-amp's common-mode loops by Tian's method, codes 0 and 31, normal and test modes
.param code=0 testen=0 atbsel=0 tedge=0
Vvdd vdd 0 {vdd}
Vd vd 0 dc 0 ac 0
* OPERATING POINT
* At 27 and -40 C the extracted op-amp's operating point does not converge by
* plain Newton iteration, and ngspice spends 100 iterations finding that out
* before gmin stepping, on each of the deck's 130 operating points. Starting
* with gmin stepping halves the run at tt, ss_cold and ff_cold, and costs about
* 1 s an operating point at ss_hot, where Newton alone converges.
.option noopiter
.include harness.inc
.include pins.inc
.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice

.control
foreach c 0 31
  foreach mode 0 1 2 3 4

    * CODE AND MODE
    * Mode 0 is normal use, modes 1 to 4 are test mode with ATB_SEL 0 to 3.
    if $mode = 0
      alterparam testen = 0
      alterparam atbsel = 0
    else
      alterparam testen = 1
      let select = $mode - 1
      alterparam atbsel = $&select
    end
    alterparam code = $c
    reset
    echo "case code $c mode $mode"

    * LIVE STATE
    * A dead op-amp leaves LCS and CMC near 0 V, and a live one holds both at 0.31 to
    * 0.37 V over the corners, so each must lie between 0.2 and 0.5 V.
    op
    let core_ua = i(vcore)*1e6
    let supply_ma = -i(vvdd)*1e3
    let lcs1_v = v(xdut.xbq.a1lcs)
    let lcs2_v = v(xdut.xbq.a2lcs)
    let cmc1_v = v(xdut.cmc1)
    let cmc2_v = v(xdut.cmc2)
    let cm1_v = (v(xdut.xbq.v1p) + v(xdut.xbq.v1n))/2
    let cm2_v = (v(outp) + v(outn))/2
    echo "core_ua = $&core_ua"
    echo "supply_ma = $&supply_ma"
    echo "lcs1_v = $&lcs1_v"
    echo "lcs2_v = $&lcs2_v"
    echo "cmc1_v = $&cmc1_v"
    echo "cmc2_v = $&cmc2_v"
    echo "cm1_v = $&cm1_v"
    echo "cm2_v = $&cm2_v"
    set live = 1
    if core_ua lt 5
      set live = 0
    end
    if supply_ma lt 0.2
      set live = 0
    end
    foreach port lcs1_v lcs2_v cmc1_v cmc2_v
      if $port lt 0.2
        set live = 0
      end
      if $port gt 0.5
        set live = 0
      end
    end
    if abs(cm1_v - v(vcm)) gt 0.02
      set live = 0
    end
    if abs(cm2_v - v(vcm)) gt 0.02
      set live = 0
    end

    foreach loop 1 2 3 4 5 6

      * PROBES
      * Loops 1 and 2 are differential and driven in antiphase on both halves. Loops 3
      * and 4 are the output common-mode loops (CMS to CMI), 5 and 6 the first-stage
      * ones (LCS to LCG).
      if $loop = 1
        set label = int1
        set vp = v.xdut.xbq.vpd1n
        set vn = v.xdut.xbq.vpd1p
        set ip = i.xdut.xbq.ipd1n
        set in = i.xdut.xbq.ipd1p
        set np = xdut.xbq.a1inn
        set nn = xdut.xbq.a1inp
      end
      if $loop = 2
        set label = int2
        set vp = v.xdut.xbq.vpd2n
        set vn = v.xdut.xbq.vpd2p
        set ip = i.xdut.xbq.ipd2n
        set in = i.xdut.xbq.ipd2p
        set np = xdut.xbq.a2inn
        set nn = xdut.xbq.a2inp
      end
      if $loop = 3
        set label = cmfb1
        set vp = v.xdut.xbq.vpc1
        set ip = i.xdut.xbq.ipc1
        set np = xdut.xbq.a1cmi
      end
      if $loop = 4
        set label = cmfb2
        set vp = v.xdut.xbq.vpc2
        set ip = i.xdut.xbq.ipc2
        set np = xdut.xbq.a2cmi
      end
      if $loop = 5
        set label = cmfb1
        set vp = v.xdut.xbq.vpl1
        set ip = i.xdut.xbq.ipl1
        set np = xdut.xbq.a1lcg
      end
      if $loop = 6
        set label = cmfb2
        set vp = v.xdut.xbq.vpl2
        set ip = i.xdut.xbq.ipl2
        set np = xdut.xbq.a2lcg
      end

      * VOLTAGE INJECTION
      alter {$vp} acmag = 1
      alter {$ip} acmag = 0
      if $loop lt 3
        alter {$vn} acmag = 1
        alter {$vn} acphase = 180
        alter {$in} acmag = 0
      end
      ac dec 20 10k 2g
      if $loop lt 3
        let probe_v1 = (v({$np}) - v({$nn}))/2
        let probe_i1 = (i({$vp}) - i({$vn}))/2
      else
        let probe_v1 = v({$np})
        let probe_i1 = i({$vp})
      end
      set first = $curplot

      * CURRENT INJECTION
      alter {$vp} acmag = 0
      alter {$ip} acmag = 1
      if $loop lt 3
        alter {$vn} acmag = 0
        alter {$in} acmag = 1
        alter {$in} acphase = 180
      end
      ac dec 20 10k 2g
      if $loop lt 3
        let probe_v2 = (v({$np}) - v({$nn}))/2
        let probe_i2 = (i({$vp}) - i({$vn}))/2
      else
        let probe_v2 = v({$np})
        let probe_i2 = i({$vp})
      end

      * LOOP GAIN AND MARGIN
      let loop_gain = -1/(1 - 1/(2*({$first}.probe_i1*probe_v2 - {$first}.probe_v1*probe_i2) + {$first}.probe_v1 + probe_i2))
      let loop_mag = mag(loop_gain)
      let loop_phase = 180/pi*cph(loop_gain)
      let unity_hz = -1
      let unity_phase = -1
      meas ac unity_hz when loop_mag=1 fall=last
      meas ac unity_phase find loop_phase when loop_mag=1 fall=last
      let margin = -1
      if unity_hz gt 0
        let margin = 180 + unity_phase
        let unity_mhz = unity_hz/1e6
        let low_gain = loop_mag[0]
        echo "$label: unity at $&unity_mhz MHz, loop gain $&low_gain at 10 kHz"
      else
        echo "$label: no unity crossing, printed as -1"
      end
      if $live = 0
        let margin = -1
        echo "$label: operating point is not the live one, printed as -1"
      end
      echo "pm_{$label}_deg = $&margin"

      * PROBES BACK TO WIRES
      * Each .ac plot of the extracted op-amp holds every node, so the plots are
      * dropped here to keep the run's memory flat.
      alter {$ip} acmag = 0
      if $loop lt 3
        alter {$in} acmag = 0
      end
      destroy all
    end
  end
end
.endc
.end
