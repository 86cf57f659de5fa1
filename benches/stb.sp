AGOLF stb: phase margin of each integrator loop and each CMFB loop by Tian's method (rows pm_int1, pm_int2, pm_cmfb1, pm_cmfb2)
* The loops close inside agolf_biquad, at its probes (a 0 V source in series,
* + terminal at the amplifier's input side, and a 0 A source into that node).
* Tian's method, two AC runs per loop: voltage injection (Vp ac 1), then
* current injection (Ip ac 1); with v = v(amplifier side), i = i(Vp):
*   T = -1 / (1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2))
* T > 0 at low frequency for negative feedback; PM = 180 + phase(T) at the
* last frequency where |T| falls through 1. Differential loops are driven in
* antiphase on both halves and read as half-differences; each CMFB loop is
* broken between CMS and CMI. Cases: codes 0 and 31; normal mode, and
* TEST_EN = 1 with ATB_SEL 0..3 (tester loads on ATB, TONE pad on INP).
* Each case prints pm_int1_deg, pm_int2_deg, pm_cmfb1_deg, pm_cmfb2_deg; the
* rows judge all of them. A loop with no unity crossing prints -1 (a fail).
.param code=0 testen=0 atbsel=0 tedge=0
Vvdd vdd 0 {vdd}
Vd vd 0 dc 0 ac 0
.include harness.inc
.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice
.control
foreach c 0 31
  foreach mode 0 1 2 3 4
    if $mode = 0
      alterparam testen = 0
      alterparam atbsel = 0
    else
      alterparam testen = 1
      let asel = $mode - 1
      alterparam atbsel = $&asel
    end
    alterparam code = $c
    reset
    echo "case code $c mode $mode (0 normal, 1..4 test with ATB_SEL 0..3)"
    foreach loop 1 2 3 4 5 6
      if $loop = 1
        set lname = int1
        set vp = v.xdut.xbq.vpd1n
        set vn = v.xdut.xbq.vpd1p
        set ip = i.xdut.xbq.ipd1n
        set in = i.xdut.xbq.ipd1p
        set np = xdut.xbq.a1inn
        set nn = xdut.xbq.a1inp
      end
      if $loop = 2
        set lname = int2
        set vp = v.xdut.xbq.vpd2n
        set vn = v.xdut.xbq.vpd2p
        set ip = i.xdut.xbq.ipd2n
        set in = i.xdut.xbq.ipd2p
        set np = xdut.xbq.a2inn
        set nn = xdut.xbq.a2inp
      end
      if $loop = 3
        set lname = cmfb1
        set vp = v.xdut.xbq.vpc1
        set ip = i.xdut.xbq.ipc1
        set np = xdut.xbq.a1cmi
      end
      if $loop = 4
        set lname = cmfb2
        set vp = v.xdut.xbq.vpc2
        set ip = i.xdut.xbq.ipc2
        set np = xdut.xbq.a2cmi
      end
      if $loop = 5
        set lname = cmfb1
        set vp = v.xdut.xbq.vpl1
        set ip = i.xdut.xbq.ipl1
        set np = xdut.xbq.a1lcg
      end
      if $loop = 6
        set lname = cmfb2
        set vp = v.xdut.xbq.vpl2
        set ip = i.xdut.xbq.ipl2
        set np = xdut.xbq.a2lcg
      end
      * run 1: voltage injection
      alter {$vp} acmag = 1
      alter {$ip} acmag = 0
      if $loop lt 3
        alter {$vn} acmag = 1
        alter {$vn} acphase = 180
        alter {$in} acmag = 0
      end
      ac dec 20 10k 2g
      if $loop lt 3
        let vv1 = (v({$np}) - v({$nn}))/2
        let ii1 = (i({$vp}) - i({$vn}))/2
      else
        let vv1 = v({$np})
        let ii1 = i({$vp})
      end
      set p1 = $curplot
      * run 2: current injection
      alter {$vp} acmag = 0
      alter {$ip} acmag = 1
      if $loop lt 3
        alter {$vn} acmag = 0
        alter {$in} acmag = 1
        alter {$in} acphase = 180
      end
      ac dec 20 10k 2g
      if $loop lt 3
        let vv2 = (v({$np}) - v({$nn}))/2
        let ii2 = (i({$vp}) - i({$vn}))/2
      else
        let vv2 = v({$np})
        let ii2 = i({$vp})
      end
      let tt = -1/(1 - 1/(2*({$p1}.ii1*vv2 - {$p1}.vv1*ii2) + {$p1}.vv1 + ii2))
      let tmag = mag(tt)
      let tph = 180/pi*cph(tt)
      let fu = -1
      let pmu = -1
      meas ac fu when tmag=1 fall=last
      meas ac pmu find tph when tmag=1 fall=last
      if fu gt 0
        let pm = 180 + pmu
        let fum = fu/1e6
        let tlow = tmag[0]
        echo "  $lname: unity at $&fum MHz, T at 10 kHz $&tlow"
      else
        let pm = -1
        echo "  $lname: no unity crossing of T found, printed as -1"
      end
      echo "pm_{$lname}_deg = $&pm"
      * leave the probes at ac 0 for the next loop
      alter {$ip} acmag = 0
      if $loop lt 3
        alter {$in} acmag = 0
      end
    end
  end
end
.endc
.end
