# AGOLF design notes

These notes keep the sizing behind the cells and every design failure we met
on the way, with the run that showed it. Figures are from the schematic with
estimated wire loads unless a note says extracted, which means the drawn
op-amp's extracted netlist inside the filter. A block bench named alone is
`signoff sim signoff/agolf.toml BENCH --corner C`.

## Sizing

### Biquad

The transfer function of the Tow-Thomas loop is

    H(s) = (R3/Rin) / (s^2 R2 R3 C1 C2 + s R2 R3 C2 / RQ + 1)

so w0 = 1/(R C), Q = RQ/R and H(0) = R3/Rin = 2 (6.02 dB).

- R = R2 = R3 = 10.0 kohm, Rin = R/2 and RQ = R/sqrt(2). The feedback
  resistor R3 is cross-coupled for the loop's sign.
- Cnom = 1/(2 pi 1 MHz 10 kohm) = 15.92 pF, which is code 14 at typical.
- The rppd bars are 2 um wide. We fitted R = 129.22 ohm/um x l + 35.1 ohm of
  heads on res_typ at 27 C. rppd moves about 10% over the resistor corners,
  and the code tunes that out.

### Capacitor bank

- C(code) = Cfix + code x Cu, built from one unit: the fixed part is 34
  units and branch k is 2^k units, so the range and every step are ratios
  of units and follow the process together. The unit is a 14.79 um square
  cap_cmim, 330.5 fF from the kit's model (1.5 fF/um2 of area and 40 aF/um
  of edge), below the 30 um that Magic's generator draws.
- The drawn bank adds wiring to the units. Each top plate with its
  TopMetal1 bridges carries about 1.7 fF to its own bottom plate, which acts
  as a slightly larger unit, and A-B carries 55 fF. An off branch also
  couples into B through its bottom plate, its tracks and its switch
  (108 fF over the five branches). That coupling counts at code 0 and
  vanishes as the branches switch on, so it raises C(0) without adding to
  C(31).
- The unit was sized on the extracted bank. For both range rows the
  effective unit must lie between 330.6 and 333.2 fF, a window 0.8% wide.
  At tt the bank reads C(0) = 11.397 pF (0.7161 Cnom) and C(31) = 21.594 pF
  (1.3568 Cnom), with steps of 1.48 to 2.94%.
- The largest step is the first, Cu over C(0). With 34 fixed units it
  cannot fall below 1.35/(0.72 x 65) = 2.885% even with both range rows
  exactly at their limits. The model's cut-off step reads 2.96% at tt and
  2.995% at ss_cold, against 3%.
- Each switch must keep Ron x C of its branch under 1% of R x Cnom (1.59 ns)
  at ss_cold, with its gate at VDD and its source at 0.30 V (Vgs 0.84 V). The
  NMOS gives about 2 kohm um there at L = 0.13 um, so we use 1 um of switch
  per Cu in binary widths of 1 to 16 um. The extracted bank reads 0.88 ns
  for branch 0 and 0.75 to 0.76 ns for the others at ss_cold (switch_rc
  0.55%).
- The bottom plate, which has the larger substrate capacitance, faces the
  switch. Its parasitic then loads only the op-amp output (switch off) or the
  virtual ground (switch on), never the path from A to B.
- Each bit drives its switch through two inverters, the second sized for the
  switch, so branch k conducts when Dk = 1 and C rises with the code. No
  driver device is narrower than 0.6 um (see the layout failures).

Figures here are from the extracted layout (capbank and model_codes,
2026-12-23, commit cd28d37).

### Capacitor bank layout

- layout/agolf_capbank.tcl places the 65 units in a 5 x 13 array at a
  16.59 um pitch, which leaves 0.6 um between Metal5 plates. The 32 edge
  positions and the two beside them at mid-height hold the fixed units in
  place of dummies. The 31 branch units fill the centre, each branch
  point-symmetric about branch 0 in the middle.
- Each bottom plate drops through Via4 and Via3 in its Metal5 margin onto a
  Metal3 track, with one slot a net under each column. Metal2 buses under
  the bottom row take the tracks to the switches. TopMetal1 bridges join the
  top plates (A).
- The switches and their drivers sit in one strip below the array: the
  switches with their gate straps down, a substrate tap, the driver NMOS,
  the driver PMOS in one well and a well tap.
- The cell is 215 x 94 um, 0.0202 mm2 (agolf_capbank.area_um2), of which the
  driver strip is 11.5 um high.

### Op-amp

- GBW = gm1/Cc, and Rz > 1/gm2 puts a left-half-plane zero near the second
  pole gm2/CL. Cc = 2.5 pF gives 101 MHz at tt and 75 MHz at ss_hot.
  Rz = 1.2 kohm (3.7/gm2 at tt) puts the zero at 73 MHz.
- The PMOS input pair is 400/0.5 um (200 um2 a device) for 1/f noise, with
  gm 1.48 mS at tt and 1.28 mS at ss_hot from a tail of 12 times IBIAS
  (122 uA at tt). The NMOS loads
  are 60/4 um (240 um2), gm_n/gm_p = 0.46.
- The loads' gates take the average of X1P and X1N through 500 kohm of rppd
  a side with 0.15 pF across each. That node leaves the cell as LCS and comes
  back as LCG through the biquad's probe, so stb can break the loop. The
  loads' Vgs (0.33 V at tt) also biases the drivers.
- A small cross-coupled NMOS pair (2.5/4 um) cancels 73 to 79% of the device
  conductance at X1 over the four corners, for 10.7 dB of DC gain at tt.
- The drivers are 72/0.5 um, 194 uA and gm2 3.1 mS at tt, Vov 0.072 V at tt
  and 0.088 V at ss_hot.
- The second-stage loads (416/1 um) mirror a replica of the driver with its
  gate at LCS. XMr2 is one 9/0.5 um driver finger at the end of the drivers'
  row, and XMpr2 six 8/1 um load fingers past the end of the upper load row,
  so the replica matches the devices it copies. By area each load is 1.08
  times its driver. The replica's drain sits near 0.72 V against 0.3 V at the
  output, which brings the load to 1.47 times its driver at tt (285 uA) and
  1.32 to 1.65 times over the corners. The output CM device takes the rest,
  from 24% of the load current at ff, 85 C and 1.14 V to 39% at ss_cold.
- The output CM is sensed through 100 kohm a side (10 uS against a 210 uS
  load) with 0.73 pF across each resistor. The error amplifier runs on a
  tail of twice IBIAS with its PMOS pair near weak inversion, so a 0.30 V
  gate leaves 0.38 V across the tail device at ss_cold. Its NMOS mirror has
  L = 1 um to keep the pole at CMC high. The 24/1 um device on CMC pulls each
  output to 0.011 to 0.043 V by itself when CMS is at VDD.

### Op-amp alone

- opamp_loop, blk_opamp and blk_opamp_cm bias the op-amp from agolf_bias,
  with IB2 into a copy of the other op-amp's bias diode (XMpb, 16/1 um), as
  in the IP. The op-amp has a supply source of its own there, so idd_ua is
  its current alone, and opamp_loop prints it with ibias_ua at every corner.
- The first stage and the error amplifier draw 15 times IBIAS, and the second
  stage follows the drivers, so the supply current runs from 40 times IBIAS at
  ss_cold to 77 times at ff_cold. opamp_loop takes a case as live when IBIAS
  is above 1 uA, the supply current is 20 to 150 times IBIAS and the output
  CM is within 50 mV of VCM. The window moves with the corner's bias, and an
  op-amp whose second stage is dead (15 times IBIAS) is refused.
- opamp_loop breaks three loops by Tian's method in A2's lossless integrator
  at codes 0 and 31: the differential loop (pm_deg, the locked pm_loop), the
  output CM loop at CMS-CMI (pm_cm_deg) and the first-stage CM loop at
  LCS-LCG (pm_lcm_deg). The project's row pm_cm_loop in
  signoff/agolf_opamp.toml holds pm_cm_deg to 55 deg. The planted fault
  cmfb_lead_caps (XCavp and XCavn removed) reads 13.2 to 26.2 deg there over
  the corners, so it is caught by a bench of about 20 s a corner instead of
  stb. No row reads pm_lcm_deg.

The extracted op-amp with the drawn and extracted bias gives, worst of codes
0 and 31 (`signoff run signoff/agolf_opamp.toml`, run of 2026-12-23 at commit
e0d17be; the schematic bias at commit cbbf9bb gave the same margins to
0.1 deg):

| corner | IBIAS (uA) | op-amp supply (uA) | loop crossing (MHz) | pm_loop (deg) | pm_cm_loop (deg) | first-stage CM loop (deg) |
|---|---|---|---|---|---|---|
| tt | 10.06 | 753 | 94 to 99 | 77.1 | 68.4 | 96.9 |
| ss_hot | 10.32 | 754 | 76 to 80 | 82.1 | 69.9 | 96.0 |
| ss_cold | 6.27 | 250 | 42 to 43 | 63.5 | 66.3 | 95.9 |
| ff_cold | 9.58 | 733 | 116 to 123 | 70.2 | 66.8 | 97.9 |

An ideal 10 uA source had put the op-amp (still with its 1/16 replica) at
406 uA and pm_loop at 68.5 deg at ss_cold. agolf_bias gives 6.27 uA there,
and the same op-amp drew 214 uA, its loop crossed at 42 MHz instead of
94 MHz, and pm_loop read 63.2 deg. pm_loop at ss_cold is the least margin of
the three loops at any corner.

The redrawn replica changes the op-amp inside the filter. The filter's rows
before (commit 980d385) and after (commit fb8ded3), each
`signoff sim signoff/agolf.toml BENCH --corner C` on 2026-12-23 with the
extracted op-amp, worst case of each bench:

| row | corner | before | after | limit |
|---|---|---|---|---|
| pm_int1 (deg) | ss_cold | 73.48 | 73.78 | at least 60 |
| pm_int2 (deg) | ss_cold | 63.54 | 63.88 | at least 60 |
| pm_cmfb1 (deg) | ss_cold | 78.03 | 73.97 | at least 55 |
| pm_cmfb2 (deg) | ss_cold | 67.52 | 64.12 | at least 55 |
| pm_int1 (deg) | tt | 86.70 | 86.75 | at least 60 |
| pm_int2 (deg) | tt | 78.46 | 78.50 | at least 60 |
| pm_cmfb1 (deg) | tt | 75.56 | 73.64 | at least 55 |
| pm_cmfb2 (deg) | tt | 67.04 | 65.25 | at least 55 |
| iip3 (dBV) | ss_hot | 16.53 | 16.50 | at least 0 |
| iip3 (dBV) | tt | 21.03 | 20.80 | at least 0 |
| noise (nV/rtHz) | ss_hot | 34.79 | 34.79 | at most 40 |
| idd (mA) | tt | 1.467 | 1.528 | at most 2.0 |
| startup (us) | tt | 0.839 | 0.789 | at most 20 |
| cutoff (MHz) | tt | 0.99705 | 0.99703 | 0.97 to 1.03 |
| gain (dB) | tt | 5.9295 | 5.9294 | 5.5 to 6.5 |
| rejection (dB) | tt | 39.981 | 39.982 | at least 34 |

Every row holds. The CM margins fell by 2 to 4 deg, since the CM device now
carries more of the load current (39% against 23% at ss_cold). The supply
rose 61 uA at tt, 19 uA an op-amp in the replica branch and about 6 uA in
each load.

### Bias

- The beta multiplier has a diode XMn1 and a device four times wider (K = 4)
  degenerated by XRb. In strong inversion gm(XMn1) = 2(1 - 1/sqrt(K))/R = 1/R,
  and in weak inversion I R = n Ut ln(K). At 10 uA the pair is in moderate to
  weak inversion (Vgs 0.33 V at tt), so V(nr) = 78 mV and R = 7.8 kohm.
- The current is close to PTAT/R: 6.3 uA at ss_cold, 10.3 uA at ss_hot,
  9.6 uA at ff_cold and 10.05 uA at tt (blk_bias).
- XRb is drawn as three 1 x 9.82 um bars in series (XRb1 to XRb3). Each bar
  adds about 70 ohm of heads, so three 9.82 um bars give the 7.78 kohm of
  the single 30 um bar at tt.
- The start-up has no capacitor and re-arms on every event. A long PMOS
  (XMsu1) pulls the sense node nx up with 0.26 uA, and a half-size copy of
  XMn1 (XMsu2) sinks over ten times that while the core runs, so nx sits a
  few mV above VSS and the kick device XMsu3 is off. With the core dead, nx
  rises and XMsu3 pulls the PMOS gates down.
- The outputs are cascoded by copies of a stacked diode, so each output
  device sees the diode's own Vds. They stay within 0.5% of the final current
  down to 0.45 V at ss_cold. The block draws 40.5 uA at tt.

### Test switches and test bus

- The test bus's output pole into the tester's 10 pF costs the tuned cut-off
  0.5 (1 MHz/fp)^2, so 0.3% needs fp >= 13 MHz. At 0.30 V the tgate's PMOS is
  off and the NMOS alone gives Ron = 1.93 kohm um/W at ss_cold. W = 5 um gives
  385 ohm.
- The PMOS is half the NMOS width. It keeps the gate conducting above
  mid-rail (17 kohm at worst near 0.6 V at ss_cold), and every node a tgate
  carries sits between 0.3 and 0.6 V.
- CMS reaches its tgate through four 115 um bars of 0.5 um rppd (234 kohm at
  tt, 209 kohm at ff_cold) and CMC through ten 225 um bars (1.14 Mohm at tt,
  1.02 Mohm at ff_cold). The bars in series also model the resistor's
  distributed substrate capacitance. With the bus open, CMS carries about
  50 fF and CMC about 40 fF at 10 MHz.

### Bias layout

The bias (layout/agolf_bias.tcl) is 1805 um2, DRC clean and LVS matched
(`signoff run signoff/agolf_bias.toml`, 2026-12-23, commit dfa1715). In the
same run, extracted, the held case settles in 0.057 to 0.066 us at every
corner at -40 and 85 C, and the ramps and the dip read 0 us, because both
outputs are within 5% before the event ends.

- The core and the output mirrors share one L = 2 um NMOS row. XMn1's unit
  sits in the middle of XMn2's four, so the 1:4 pair is common-centroid,
  and XMo1 and XMo2 sit at the two ends of that group, with dummies outside.
  XMsu2 follows the right-hand dummy.
- The cascodes form the L = 1 um row above in the order XMoc1, XMn1c, XMoc2
  between dummies, with the kick device XMsu3 to their right.
- XMp2 and XMp1 are interdigitated A B B A in the well, with the 40 um
  XMsu1 across its top.
- XRb is three 1 um bars at the left of the core row, drawn with guard 0
  and bar 0. layout/extblock.py adds its EXTBlock layer.
- nb, pb, nr, ncas and nx are labelled on Metal2 or Metal3 in the top cell,
  and the extracted netlist keeps those names, so every .ic and .nodeset of
  the benches lands on a node that exists.

### Test switch layout

The tgate (layout/agolf_tgate.tcl) is 69.3 um2, DRC clean and LVS matched
(`signoff run signoff/agolf_tgate.toml`, 2026-12-23, commit dfa1715). In the
same run, extracted, Ron at 0.30 V is 164 to 385 ohm and the test path's
roll-off at 1 MHz 0.07 to 0.17%, both worst at ss_cold.
XMn (two fingers, A on the outer stripes) sits under XMp, with the enable
inverter beside them. A and B leave on Metal3, EN, VDD and VSS on Metal2.
At L = 0.13 um the kit generator's gate contacts are wider than the gate,
so the devices are placed bare and wired by hand rather than with the unit
straps of layout/draw.tcl.

### What the benches judge

Once the bias is drawn no bench reads a device inside it.

- The core current is V(nr) across a bench-side copy of the three XRb bars
  (Ecore and XRcore1 to XRcore3 in benches/harness.inc and benches/bias.sp),
  which follows the resistor corner and temperature as XRb does.
- Each op-amp's life is read at its LCS and CMC ports. A dead op-amp leaves
  both near 0 V. Live, they sit at 0.31 to 0.37 V over the four corners at
  the operating point (noise, 2026-12-23, commit dfa1715, extracted op-amp,
  bias and tgate).
- stb, noise and tune refuse a case (-1, or 1000 for noise) unless the core
  carries at least 5 uA, the supply at least 0.2 mA, each LCS and CMC lies
  between 0.2 and 0.5 V and both output CMs lie within 20 mV of VCM.
- startup takes its live values from the end of the 10 us ramp, where the
  core and supply must carry at least 5 uA and each LCS and CMC must exceed
  0.2 V. A case settles when the core and supply currents are within 5% of
  those values, each LCS and CMC within 20 mV of them and both output CMs
  within 20 mV of VCM.
- The held case of startup and of bias counts only if its operating point
  starts below 1% of the live currents. The core reads 0 there by
  construction (nr itself is held), so the supply current is the evidence.
  It is 2 nA to 7 uA over the corners and temperatures, against 0.44 to
  3.4 mA live (startup, 2026-12-23, commit dfa1715, extracted bias and tgate).
- bias loads each output with the op-amp's own XMpb (16/1 um, two fingers)
  and the top's 60 fF bias line, and judges both output currents within 5%
  of their values at the end of the 10 us ramp.
- tgate judges the output test path (0.5 kohm of rppd, the tgate and the
  bus's other tgates, off) into the tester's 10 pF and 1 Mohm. Its roll-off
  at 1 MHz against 100 kHz moves the tester's search by about as much, and
  the cut-off budget leaves 0.3% of it to the test bus.

### Controller

- The port is timed for a 10 MHz SCLK. The flow's SDC describes one tester
  frame repeated every 1000 ns: SCLK rises at 50, 150 ... 750 ns and SEN rises
  at 0 and falls at 800 ns, so every path between the SCLK side and SEN's
  fall has 50 ns. SDI changes at SCLK's fall, up to 10 ns late, and sets the
  worst setup path.
- The outputs get 20 fF (the switch drivers' and tgate inverters' gates with
  wire) and must settle within 150 ns of SEN's fall.
- The flow runs the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
  libraries in one session with a hold margin of 0.1 ns.

### Model

- The model solves the filter's eight differential nodes (VG1, X1, Z1, V1,
  VG2, X2, Z2, OUT) with trapezoidal companions at 1 ns and chord
  iterations. The Jacobian is inverted once a code.
- Its parameters come from block runs at the corner. The extracted op-amp
  is biased by agolf_bias with both its CM loops closed, and a Y matrix at
  10 kHz, 1 MHz and 10 MHz gives GM1, G1, C1, GM2, G2, C2, Cc and Rz. A
  21 x 21 DC sweep of X1 (+-30 mV) against OUT (+-0.3 V) gives the second
  stage's odd cubic. An AC run of agolf_capbank at each code gives Cfix and
  the five branch weights for the model's C(code). The drawn bank is not
  quite a sum of its branches (39 fF at worst at tt), so model_codes gives
  each code's model the bank's own C through its Cfix.
- The tones out of band are -26 dBV each, as in band, because no level is
  set for them.

### Junction areas

Every MOS has its junctions given, because ngspice defaults them to zero. For
ng fingers of width Wf the drain has ng/2 strips and the source ng/2 + 1, each
0.34 um long. In the op-amp the outer strips are shared evenly, so
as = ad = (ng + 1)/2 x Wf x 0.34 um.

## Failures and fixes

### Bias

- blk_bias at tt gave 11.43 uA at both outputs against a 10.0 uA core. This
  kit's NMOS has gds/Id of about 0.3/V even at L = 2 to 8 um, and the outputs
  sat at Vds 0.67 V against 0.33 V in the diode. We cascoded the outputs from
  a stacked diode, so each sees the diode's Vds, and got 10.05 uA.
- At ss_cold (blk_bias) the start-up node sat at 0.42 V while the core ran,
  so the kick device stayed half on and IB fell to 6.1 uA. The pull-up gave
  1.5 to 2.7 uA, about what the sense mirror could sink. We made the pull-up
  a 0.3/40 um PMOS (0.26 to 0.44 uA) and the mirror 4/2 um, and the node now
  sits at 3 to 5 mV at every corner.
- With the kick device removed, the supply ramps of blk_bias still came up,
  because a ramp's displacement currents can start a beta multiplier. We
  added a case that starts from the zero-current state held by .ic. Without
  the kick device it stays dead and the ss_cold ramps take 12 to 14 us, and
  with it every case settles in 0.03 to 0.13 us.

### Capacitor bank

- At ss_cold (blk_capbank) branch 0's switch read 2.31 kohm (Ron C 0.82 ns),
  against 1.93 kohm scaled from the wider branches. The 1 um device is about
  14% weaker per um (narrow-width effect). We kept the binary widths, because
  0.82 ns is about half the 1.59 ns bound.
- With 35 fixed units of 14.69 um (326.0 fF), the first drawn bank read
  c0_rel 0.7291 and c31_rel 1.3592 at tt (capbank, extracted). The off
  branches coupled 135 fF into B, which counts in C(0) but not in C(31),
  and with 35 units both range rows need it under 65 fF. Lateral coupling
  between Metal5 plates is 1.36 fF a shared edge at 0.6 um, and B's tracks
  pass under branch plates, the branches' tracks under the ring. A 1.4 um
  gap brought the coupling only to 107 fF, and shielding the gaps and
  routing around the plates would cost about 10% of area for a window of
  about 0.2%. We took 34 fixed units in a 5 x 13 array, where the coupling
  is 108 fF and the window is 0.8% wide. The price is the first step, 2.94%
  on the bank and 2.995% on the model at ss_cold.

### Op-amp

- The first cut gave 49.6 dB of DC gain at tt (blk_opamp) against the 60 dB
  planned. This kit's NMOS has an intrinsic gain of about 35 at L = 4 um and
  Vds 0.33 V, so the two stages gave about 33 and 15 dB, and a self-cascode
  load gained only 1.2 times. A small cross-coupled pair now cancels about
  70% of the first stage's output conductance, for 61.3 dB at tt.
- With a self-cascode load the output CM sat at 0.15 to 0.21 V (blk_opamp).
  The load's Vgs rose from 0.33 to 0.37 V, the drivers drew 290 uA against a
  268 uA PMOS load, and the output CM device was cut off. We went back to
  plain L = 4 um loads and sized the drivers for 72% of the load current at
  tt, with the CM device carrying the rest.
- The differential loop had 55 deg at ss_cold (blk_opamp), because the
  0.43 kohm nulling resistor left the zero far from the second pole. With
  0.94 kohm every corner had at least 73 deg.
- The output CM loop had 42 deg, 37 deg with the tester's load (blk_opamp_cm).
  Above about 0.3 MHz the Miller capacitors bring the output CM impedance
  from Rout down to about 1/gm2, and CMS (50 kohm into the error amplifier's
  gate) added a pole. We raised the averaging capacitors from 0.1 to 0.73 pF,
  halved the CM device to 24/1 um and shortened the error-amplifier mirror to
  L = 1 um, for at least 65 deg.
- In the signoff run at ff_cold with temp = 85, every startup case ended with
  the output CMs at 0.16 and 0.17 V and never settled. The second-stage loads
  mirrored IBIAS at L = 1 um while the L = 0.5 um drivers took their gate from
  the first-stage loads, so the driver's share of the load current went from
  37% (ss_cold) to over 100% (ff, 85 C) and cut off the CM device, which can
  only pull down. The loads now follow a 1/16 replica of the driver, each
  carries 1.28 to 1.56 times its driver's current, and startup there settles
  in 0.30 us.
- stb at ss_cold gave 54.2 deg for A2's differential loop and 53.7 deg for its
  output CM loop with TEST_EN = 1 and ATB_SEL = 1, and 60.2 deg in normal mode
  at code 31. A2's loop crosses at 25 to 45 MHz, where the tester's 10 pF
  behind a 385 ohm tgate is a second non-dominant pole, and 0.94 kohm left the
  zero above the second pole. One at a time at ss_cold, Rz = 1.5 kohm gave
  65.9 deg but moved the crossover to 200 MHz at ff_cold, Cc = 3 pF gave
  56.4 deg, 96 um drivers gave 67.0 deg for 0.3 mA more, and 1 kohm in each
  output path of the mux gave 60.1 deg.
- We kept the replica load, Rz = 1.2 kohm and 0.5 kohm of rppd in each output
  path of the mux. With 1 kohm the test bus's pole fell to 10.7 MHz and its
  roll-off at 1 MHz to 0.43% (blk_tgate), over the 0.3% share of the cut-off
  budget. With 0.5 kohm, A2's loop has at least 66.6 deg (71.6 deg with the
  output on the bus), its output CM loop 68.7 deg, and the bus pole is
  17 MHz with 0.17% roll-off at ss_cold.
- We first drew the replica as one 9/0.5 um driver finger and five 8/1 um
  load fingers, the 1.33 area ratio of the 1/16 replica it replaced.
  opamp_loop (extracted, at the op-amp's own bias) then read 862 uA at tt
  against 723 uA, and 279 against 214 uA at ss_cold. The old replica's single
  4.5 um finger carried 21% less current per um than a 9 um finger at tt (the
  kit's narrow-width effect), so its real ratio had been 1.44. Six load
  fingers give 1.47 at tt and 754 uA. At ss_cold the load still rises from
  59 to 74 uA, since the width effect is larger there, and the CM device's
  share of the load current goes from 23 to 39%.

### Layout

- The first cut of layout/agolf_opamp.tcl failed the kit's DRC
  (`signoff run signoff/agolf_opamp.toml --only drc`) on M1.e (0.19 um
  against 0.22) and M2.b (0.20 um against 0.21) between the error
  amplifier's tap and its top gate strap. The tap had been placed by its
  centre line instead of its edge. We moved the tap and the well edge up
  0.3 um, and DRC is clean.
- We first gave the rppd bars their EXTBlock layer through Magic's mask-hint
  property. In a copy with the output CM capacitors taken out of the script,
  Magic wrote only one of the six EXTBlock boxes and LVS lost five
  resistors (`signoff extract signoff/agolf.toml agolf_opamp`). We found no
  reason in the script, so layout/extblock.py now adds 111/0 over each rppd's
  pSD outline after Magic has written the GDS, and the same six boxes come
  out whatever the script draws.
- The first cut of layout/agolf_bias.tcl failed DRC on M1.d, V1.c and V1.c1
  at XMsu1's stripes and on M1.a at the PMOS row's dummies
  (`signoff run signoff/agolf_bias.toml --only drc,lvs`). A 0.3 um wide
  device leaves a 0.26 x 0.16 um stripe, too short for a Via1, and the dummy
  proc ties the gate to the middle stripe, which for one finger is an edge
  stripe outside the gate strap. We lead XMsu1's stripes out in Metal1 to a
  Via1 beside the device and draw the dummies with two fingers.
- The first cut of layout/agolf_tgate.tcl failed M1.d on the two gate
  contacts that nothing connects (0.08 um2 against 0.09). We widened them.
- The extracted op-amp carries about 125 fF of wiring on each of X1P, X1N,
  OUTP and OUTN, where the schematic estimated 5 and 30 fF. Its GBW fell by 4
  to 11 MHz and its differential margin by 2.4 to 3.3 deg in blk_opamp. In
  the filter, A2's loop at ss_cold fell from 66.6 to 63.5 deg (stb, code 31,
  ATB_SEL 2), which is the smallest margin over the four corners.
- The first cut of layout/agolf_capbank.tcl drew its drivers at the
  schematic's 0.3 um and failed the kit's DRC on M1.b, M1.d, M2.b, M2.d and
  V1.b (`signoff run signoff/agolf_capbank.toml --only drc,lvs`). Magic's
  generator draws a device under 0.6 um with its stripes and gate pad too
  close, and its drain pads below the minimum area. Every driver device is
  now 0.6 um or wider, the drain stripes are lengthened in Metal2, and DRC
  is clean.
- In the same run LVS found no label for A, because the label sat on the
  top plate inside the generator's cell. A port's label must lie on a shape
  of the top cell, so A is labelled on a TopMetal1 bridge.

### Benches

- stb at ss_cold, code 31 with ATB_SEL = 3 failed gmin and source stepping,
  and ngspice's transient fallback converged with A1's loop at 79.4 deg,
  code 0's figure. The logic pins rose from 0 at t = 0 and the fallback took
  the t = 0 value, so the analysis linearised the filter at code 0 in normal
  mode. benches/harness.inc now holds every pin at its level from t = 0 when
  tedge = 0, which the operating point, AC and noise decks use.
- Every settling time of blk_bias read 0, and a file named `0.05*abs(fin)`
  appeared in the run folder. In ngspice's control language
  `let y = a > b` redirects the output, so the benches compare with gt, lt
  and le.
- The first op-amp noise figure read 89 uV/rtHz, meas gave nothing on a
  noise plot, and vectors of one .ac run were missing in the next.
  inoise_spectrum is already in V/rtHz, meas does not work on noise plots,
  and vectors belong to their plot. The benches take no square root, read
  fixed points of the noise sweep and name an earlier plot's vectors as
  {$plot}.vector.
- An operating-point survey of all 32 codes in normal mode and in test mode
  with ATB_SEL 0 to 3 at ss_cold (schematic) fell back to ngspice's transient
  operating point in 8 of 160 cases, for example ATB_SEL 3 at codes 6, 10,
  23 and 26. Gmin and source stepping stopped on singular matrices in the
  long rppd strings (A2's first-stage CM sense and the test bus's CMS and CMC
  strings). A .nodeset in benches/harness.inc on cell ports and agolf_bias's
  nodes, which keep their names after extraction, lets every bench converge
  without the fallback at every corner.
- The start-up case held in the bias's zero-current state first read 0 us
  with the drawn op-amp at tt and -40 C. Its held operating point failed gmin
  and source stepping, and the transient fallback returned the live state. We
  hold nx and both op-amp bias pins as well, and the operating point now
  reaches the dead state (47 pA in the core at ss and -40 C).
- From a uic start in the zero-current state without the kick device, the
  core at tt and -40 C climbed out through leakage, from 0.2 nA to 7.7 uA in
  20 us, and at 85 C it left the zero state by itself within 0.5 to 1.4 us.
  So that case holds the state through a real operating point, and only
  -40 C shows that the kick device is needed.
- With the drawn op-amp, each .ac plot of stb holds every extracted node. The
  120 plots of one run grew ngspice to 5.5 GB and took 6 minutes at tt.
  Dropping each loop's plots after use brought a run back to 1.5 to 2.5
  minutes.
- With the op-amp unbiased, signoff voided the opamp_loop run instead of
  judging its pm_deg of -1, because the unity-gain measure behind it found
  nothing. The bench lists those measures in may_fail, so a dead case prints
  -1 and misses the row.
- With the drawn op-amp, iip3 at ff_cold gave no figure in the signoff run
  (`make test` on a clean clone): ngspice stopped at 84 ps with
  timestep too small on A2's LCS-LCG probe current. The deck held its logic
  pins with 1 ns edges from 0 V while it started from the operating point,
  where they sat at their levels, so every code pin fell and rose again in
  the first nanosecond. With the pins held (tedge = 0) it then failed at the
  first time point, because an abstol of 1e-14 A is below the numerical
  noise of that probe's current in the extracted netlist. With abstol 1e-13 A
  the deck runs at every corner, and at tt it reads 21.03 dBV against
  20.93 dBV before.
- startup at ss_cold and -40 C with the extracted bias and tgate read 1000
  for the held case (`signoff sim signoff/agolf.toml startup --corner
  ss_cold`). Its operating point failed gmin and source stepping on a
  singular matrix in A1's first-stage CM strings, and the transient fallback
  returned the live state, 6.39 uA in the core at t = 0. The new start check
  refused it, where before it would have read 0. We hold each op-amp's LCS
  and CMC at 0 V as well, and the held operating point now converges
  directly, with 2.1 nA of supply at t = 0.
- A test copy of benches/bias.sp whose .ic named nets that the extracted
  bias lacks stopped with ".ic syntax error" and no figure. So on this
  machine a missing top-cell path in an .ic voids the run, and the start
  check of the held case guards the subtler miss where a node exists but is
  not held.
- A noise figure of -1 for a case off its live state passed the noise row,
  which has only a maximum. The noise bench prints 1000 for such a case; stb
  and tune keep -1 against their minimums.
- With every leaf drawn, iip3 at ss_hot gave no figure in the signoff run
  of 2026-12-23 (commit e0d17be, the leaves merged), and the model's
  transistor two-tone stopped the same way: timestep too small at the
  initial time point, on the branch of an ATB_EN source. Each held logic pin
  was a PWL with a second point at 1 ps, so every transient began with a
  breakpoint 1 ps in. With tedge = 0 the second point now lies at 1 s, far
  past any run, and iip3 at ss_hot reads 16.50 dBV with every leaf
  extracted (`signoff sim signoff/agolf.toml iip3 --corner ss_hot`).
- With all four leaves extracted one startup run (five cases, one corner and
  temperature) took about 90 s, and the planted fault opamp_bias_open reruns
  eight of them. A largest time step of 100 ns instead of 20 ns brought a run
  to about 60 s at tt and moved no settling time by more than 0.02 us
  (0.961 against 0.941 us, the worst case at tt).

### Controller and d_cosim

- A check deck held RSTN low from t = 0, and the controller came up at code 0
  instead of 14. The RTL resets on RSTN's falling edge, as an asynchronous
  reset is written, and neither Verilator nor Icarus sees an edge at time 0.
  The cosim and main decks start RSTN high for 20 ns and then hold it low
  through the supply ramp, and the Icarus benches drive it from 1 and from X.
- main at ss_cold took 2 min 54 s and 10,301 time points with the controller
  in it, against 1 min 10 s and 5,456 points with the pins from sources. Any
  XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit.
  The cosim and main decks set xtrtol = 7, as every other filter bench runs,
  and main then took 1 min 24 s with the gain moved by 0.003 dB.
- vlnggen names its library after the first .v source. With .sv sources it
  wrote a library called `.so`, and it exits 0 when Verilator fails. The
  Makefile renames the library and checks that it is there.

### Model

- With the second stage's cubic only in its transconductance, as planned,
  the model gave 31.2 dBV of in-band IIP3 against 21.0 dBV on the transistors
  at tt. A cubic of the output conductance from a sweep of OUT alone gave
  27.1 dBV, and its value depended strongly on the sweep's range. Block runs
  showed that the output stage's current against its own output voltage and
  the cross terms between X1 and OUT dominate. The model now holds an odd
  cubic in both voltages, fitted from a two-dimensional sweep over the swing
  the stage sees, and reads 21.01 dBV at tt.
- Icarus ran the model at about 3 us of simulated time a second, because a
  loop or a function call costs about 1 us an iteration. The state update is
  written out as sums with a pre-inverted Jacobian, which is about 7 times
  faster with identical results.
- At ss_cold, which the agreement row does not name, the model reads
  23.2 dBV against 18.6 dBV on the transistors (4.6 dB). That corner has the
  least headroom, and we take the gap to be higher-order terms of the output
  swing that a cubic misses. It is recorded here and not judged.
- With the drawn bank, the model's Cfix and branch weights missed the bank
  by up to 39 fF at tt, and model_codes read a largest step of 2.867%
  against 2.94% for the bank's own first step. The linear fit smoothed the
  code 0 to 1 step, which is the largest. model_codes now gives each code's
  model the bank's own C and reads 2.962% at tt and 2.995% at ss_cold.

### Measurement code

- The two-tone test deck gave 9.7e-9 V of IM3 at 100 kHz against 1.3e-4 V
  expected, because `v(x)^3` in an ngspice B source is |x|^3, an even
  function. The deck writes `v(x)*v(x)*v(x)`.
- A test with fc between grid points at 20 points a decade read 927.3 kHz
  for 930 kHz (0.29%), which is the true error of straight lines in log f at
  that density. The bound there is 0.4%, a second case at 100 points a decade
  holds 0.05%, and the tune bench sweeps at 100 points a decade.
- The signoff run gave no iip3 figure at ff_cold, because the IM3 product at
  100 kHz (2.5e-7 V) lay under the floor of 1e-6 of the 0.26 V swing. The
  other product, 11 dB higher, sets the lower IIP3. A product under the floor
  now gives a bound on its IIP3, and the lower IIP3 is printed when the other
  product is measured and lies under that bound. At tt the same figure came
  from reltol 1e-5 and 2e-6 (17.26 and 17.25 dBV with -23 dBV tones), so the
  IM3 is the circuit's.

## Integration and the tester's conditions

- A tune run at tt started beside `make tester` chose code 31 and printed -1
  for every figure, with every op-amp dead (CMC at 0.6 mV, 0.44 mA from the
  supply). `make netlist` runs `make layout`, which deletes and redraws each
  GDS, and the tune run extracted the leaves while they were being redrawn.
  The live check refused the state as it should. `make netlist`,
  `make example` and `make tester` must not run beside a `signoff sim` in
  the same tree; run alone, tune chose code 14 with the figures of the
  signed-off run.
- The datasheet said the search measures at most 8 codes, counting five
  trials and three neighbours. The result of the successive approximation is
  a trial or code 0, and one of its neighbours is always a trial, so at most
  6 codes are measured (5 at tt). tune prints codes_measured, and
  test_codes_measured holds 5 and 6 over the range.
- The datasheet said that a frame cut by a SEN glitch writes nothing. Run
  in Icarus against rtl/agolf_ctrl.sv, a 9-bit frame with a SEN glitch after
  bit 8 wrote its first 8 bits (0xA5) and the ninth bit was a 1-bit frame
  that wrote nothing. SEN alone frames a word, so that is the port's
  behaviour, and the datasheet now says so. The logic bench now holds the
  case (a 9-bit frame with SEN low after bit 8 writes its first 8 bits).
- The example deck reads fc 0.992386 MHz against the tune bench's 0.99232 on
  the same sweep of 100 points a decade. ngspice's `meas` interpolates
  linearly in frequency and meas/cutoff.py in log frequency. At 1000 points
  a decade the deck reads 0.992448 MHz, so both lie within 0.013% of it, and
  the deck keeps the benches' sweep.
- With 50 mV at TONE the transient of `make tester` reads the bus 0.037
  and 0.041 dB below the small-signal level at 100 kHz and 1 MHz, and the
  ratio 0.004 dB below the small-signal ratio (-3.0888 against -3.0850 dB at
  code 14). The flat part cancels in the ratio. Only this level was run.

## Model at every corner

The model's in-band IIP3 missed the transistors by 3.5 dB at ss_cold, a
corner the locked agreement row does not name, and its out-of-band figure
left out the input pair. We extended the model and its bench until the
agreement held at all four corners, and added the row model_agreement_all
for it. Transistor figures below are the extracted filter. Runs named by a
commit are `signoff sim signoff/agolf.toml model` at that commit. Scratch
runs ran the bench's own block runs and Icarus model at the commit named,
against the transistor figures of the signoff run at 13c83e5 (the circuits
have not changed since).

### How the op-amp is characterised

- The first stage is swept in one deck with the second. The inputs are
  driven about their operating common mode, a floating source between X1P
  and X1N holds the X1 difference and reads the stage's differential
  current, and the outputs are forced about their operating point. The
  common mode of X1 is left free to the stage's own CM loop (LCS to LCG),
  as in the op-amp, where the previous deck forced both sides of X1. The
  fit gives GM1 and G1 within 0.01% of the AC run at every corner, an
  input cubic GM3, a cubic of the load in X (the cross-coupled devices) and
  two cross terms.
- The spans come from the corner. A linear run of the model's own equations
  (numpy, no cubics) at both two-tone cases gives each node's peak swing,
  and each sweep spans 1.5 times the largest, with floors of 5 mV, 10 mV
  and 0.1 V. At ss_cold the linear model puts A2's X at 57.9 mV and the
  output at 274 mV, against 53.4 and 256 mV read in the transistor
  two-tone, so the sweeps span 10.3 mV at the input, 86.9 mV at X and
  0.41 V at the output.
- Each cubic is fitted along the path the linear model takes through the
  swept grid, not over the whole grid: a Chebyshev surface of degree 9 is
  fitted through the grid (within 28 nA at every corner) and the odd cubic is
  fitted to it at 4000 points of a period of each case, for both op-amps.
- The output common mode. An AC run drives both outputs together and reads
  the current a side and the CMFB output (CMC). CMC follows the output
  common mode through one pole (36.7 V/V and 1.74 MHz at ss_cold, within
  7% at every corner), and the admittance is fitted as a conductance plus the CMFB's
  current. With CMC held, DC sweeps with the output common mode and then
  CMC stepped by 10 mV give the tilt of the differential current, and the
  even part of the current a side gives what drives the common mode.

### The common-mode path at ss_cold

Three transistor two-tones at ss_cold (scratch copies of benches/iip3.sp at
214ad45, the extracted filter) showed how much of the miss the common mode
holds. Bench-only VCCS servos of 10 mS a side held the common mode of a node
pair without touching its difference.

| case | IIP3 | from the 100 kHz product | from the 700 kHz product |
|---|---|---|---|
| as is | 18.93 dBV | 23.32 dBV | 18.93 dBV |
| VG and X common modes held | 18.44 dBV | 23.00 dBV | 18.44 dBV |
| as above, and V1 and OUT held by 1 S | 20.75 dBV | 24.19 dBV | 20.75 dBV |

The output common mode carried 88 uV at 200 kHz and 55 uV at 1 MHz, and
holding it raised the IIP3 by 1.8 dB. The model without a common mode
read 22.64 dBV, 1.9 dB over the held case, so the common mode held about
half of the miss. The CMFB output moves by about ACM times the output
common mode (a few mV), and XMc2's current depends on its drain, which
tilts the differential current in proportion to the output. KVW carries
that.

### Attempts

In-band IIP3, model and its difference from the transistors (tt 20.71,
ss_hot 16.50, ss_cold 18.93, ff_cold 25.46 dBV):

| attempt | change | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| before | X1 forced, +-30 mV and +-0.3 V, no input cubic | 20.72 (0.01) | 16.18 (0.33) | 22.45 (3.52) | 26.12 (0.66) | signoff run at 13c83e5 |
| 1 | X1's common mode free, input cubic, spans from the corner, cubic fitted over the whole grid | 15.70 (5.01) | 12.53 (3.97) | 26.02 (7.09) | 20.02 (5.44) | scratch at b8aaada |
| 2 | as 1, cubics fitted along the linear model's path | 22.41 (1.70) | 17.81 (1.31) | 22.64 (3.71) | 27.48 (2.02) | scratch at b8aaada; ss_cold also by the bench |
| 3 | as 2, with each op-amp's output common mode and CMFB | 22.39 (1.68) | 17.66 (1.16) | 18.94 (0.00) | 28.05 (2.59) | bench at 998d671 |

- The agreement before was close at three corners only because the
  narrow grid happened to give the right cubic there. Widening it without
  the path (attempt 1) let corners of the grid that the stage never visits
  (X high with the output low would put the driver in triode) set the cubic.
- Attempt 3 meets model_agreement and model_agreement_all. ff_cold, at
  2.59 dB, has the least margin, and the model is optimistic at every
  corner but ss_cold.
- Out of band at ss_cold and code 6, the transistors read 15.84 dBV (bench
  model at cfb6c69, with the out-of-band deck's time step held at 1 ns).
  The model read 29.02 dBV at code 14 before the input cubic, and now 16.91
  at code 14 and 15.77 at code 6 (0.07 dB). The model's out-of-band figure
  falls 12 dB because the input pair sees 6.9 mV at its inputs there, where
  the loop gain is low. Attempt 2 read 15.80 at code 6 against 15.93 from
  the deck's first version (b8aaada), so the input cubic alone carries the
  out-of-band agreement.

### Other failures

- The chord iterations stopped at corrections of 1.0 to 1.5e-15 V once the
  input cubic was in, which the old tolerance of 1e-15 V counted as 2163
  unconverged steps. That tolerance is the rounding of the sums. It is now
  1e-12 V, still a millionth of the smallest IM3 product.
- With the common mode in, the Jacobian frozen at rest misses the cross
  slopes, and 6 passes left 12583 steps unconverged. The model takes up to
  12 passes, and converged steps still stop early.
- The nested DC sweep dropped its last point (420 rows of 441), because its
  step was written with six digits. The stop now lies a hundredth of a step
  past the last point.
- The common-mode fit gave a capacitance of -0.17 pF at ss_cold, which no
  part of the op-amp has. The bench then fits without it, and did so at
  every corner.
- signoff judges a figure equal to a row's min as met (checked with a small
  trial configuration), so model_code_step alone would pass a flat step
  printed as 0.0000. The bench prints every step as step_pct and then stops
  with an error on a flat one. A step below zero is printed and fails the
  row's min. With capbank_branch_short applied to a clone and `make layout`,
  model_codes at tt read steps from -0.076% to 5.16%, and the row failed.
- Seven model instances in the controller's testbench ran for its whole
  sequence, and the logic bench took 1 min 46 s. The model's own checks
  (unknown codes, unconverged steps, the clamp, the corner parameters) are
  now a second testbench module, agolf_model_tb, in tb/agolf_tb.sv, and the
  bench takes 30 s.
- `signoff sim` with a list of corners judges a row that names fewer
  corners at every corner listed, and reports iip3_oob_spice and
  model_oob_agreement as not measured at tt. `signoff run` judges them at
  ss_cold only (checked with a trial configuration).

### Bench times

On two cores, bench model takes about 4.5 min a corner, most of it the
transistor two-tone. The out-of-band deck first ran beside it at ss_cold,
which made `signoff sim` of bench model at any other corner report the two
out-of-band rows as not measured (a row's corners give way to --corner), so
`make model` and `make model-plot` failed at tt. The deck now runs in a
bench of its own, model_oob, beside a second set of block runs, and signoff
runs a bench only at the corners its rows name, so model_oob runs at
ss_cold alone (3.4 min in the clean-clone CI run of commit aa93201).
model_codes takes about 1.5 min a corner, against 1 min before, because the
model now solves 14 nodes. The whole `.ci/run` went from 23 min 46 s to
29 min 11 s on 8 cores.

## Out-of-band linearity

The stretch row iip3_oob is judged on the model, and the model's op-amp has
a linear input pair. Out of band the integrators' loop gain is small, so
the blockers reach A1's pair almost whole. We measured the circuit itself
with benches/iip3_oob.sp and looked at three ways to make it more linear.
Every run below is from 2026-12-23, with every leaf cell extracted and the
parents schematic unless a line says otherwise, on commit df2b98f (the deck
as committed) or 4bf68d5 (the same deck with trtol left at 7).

### Transistor two-tone

The deck drives the filter through benches/harness.inc with two tones of
-26 dBV each at 10 and 20.2 MHz and reads IM3 at |2 f1 - f2| = 200 kHz over
one period of 200 kHz from 3 to 8 us. An .ac run at 200 kHz gives the gain
that refers the product to the input (gain_200k_db), and meas/oob.py gives
the figure. The code is a .param of the deck (6, the code the tune bench
chooses at ss_cold).

| corner | code | gain at 200 kHz | IM3 at the output | IIP3 out of band | model before its input cubic |
|---|---|---|---|---|---|
| ss_cold | 6 | 5.953 dB | -103.72 dBV | 15.84 dBV | 29.02 dBV |
| tt | 14 | 5.938 dB | -124.46 dBV | 26.20 dBV (24.9 to 26.2) | 44.9 to 48 dBV |
| ss_hot | 5 | 5.955 dB | -118.43 dBV | 23.19 dBV | 44.9 to 48 dBV |
| ff_cold | 25 | 5.918 dB | -134.25 dBV | 31.08 dBV (at the floor) | 44.9 to 48 dBV |

The circuit missed the model of the time by 13 dB at ss_cold and by about
20 dB at tt, and misses the stretch limit of +20 dBV at ss_cold. The model
with the pair's cubic (Model at every corner, above) now reads 15.77 dBV at
ss_cold and code 6, and 26.19 dBV at tt and code 14. The figures at ss_hot
and ff_cold are from the deck with the code changed, and only ss_cold and
tt were checked for convergence.

The product lies 45 dB under the output tones at ss_cold and 64 dB under
at tt, which sets the deck's time step:

- With a largest step of 2 ns the error control chose steps of 1.3 to 2 ns.
  Read on that uneven grid, the figure at ss_cold was 13.4 to 13.7 dBV. With
  the step held at exactly 1 ns it was 15.93 dBV, and with 0.5 ns and reltol,
  vntol and abstol halved it was 15.93 dBV as well (11 min).
- At 1 ns the error control still cut a few steps in a trial copy of the
  biquad (below), and that run read 12.5 dBV against 29.4 dBV at 0.5 ns.
  The deck sets trtol = 20, which kept every step at 1 ns there (29.1 dBV)
  and in the filter itself (15.84 dBV, 3 min 22 s at ss_cold). With the
  step and reltol, vntol and abstol halved (trtol kept) it read 15.94 dBV
  (8 min 8 s), 0.1 dB away.
- A step is still cut to an eighth now and then (once at ss_cold, seven
  times at tt in 5 us), and raising itl4 to 100 changed nothing.
- Settling, from a 1 ns run read from 1 us on: 11.8, 14.4, 15.97, 15.95 and
  15.93 dBV for windows starting at 1, 1.5, 2, 2.5 and 3 us, and 15.93 dBV
  for every start from 3 to 10 us.
- Numerical floor: with the 20.2 MHz tone alone the 200 kHz bin reads
  -147.0 dBV at ss_cold, 43 dB under the product, and -142.6 dBV at tt, with
  -129 dBV in the 400 kHz bin. At tt the product is only 5 to 18 dB above
  that, and the figure moved from 26.2 (the deck) and 25.9 (trtol 7) to
  24.9 dBV (0.5 ns, tolerances halved). So tt is known to about 1 dB, and
  ss_cold, where the deck is meant to run, to 0.1 dB.

### Where the product comes from

At the tuned codes the tones leave VG1 with 3.11 and 4.36 mV peak
(differential) at ss_cold and 1.86 and 2.04 mV at tt (an .ac run of the
filter, 70.86 mV peak in). A1's loop gain at 10 and 20 MHz is only about
GBW/f, so most of that reaches the pair. For a pair with i = I tanh(v/Veff)
the product referred to VG1 is A1^2 A2/(4 Veff^2), and A1's input reaches
the filter's input with a factor of about 2.2 at 200 kHz. With Veff = 2 n UT
(52 mV at -40 C) this gives 13 dBV at ss_cold and 23 dBV at tt, close to
the 15.8 and 25 to 26 dBV measured. The pair is in moderate inversion, so
its effective Veff is larger (71 mV fits ss_cold).

The pair's cubic scales with the cube of the blocker at VG1, so every dB
taken off the blockers ahead of A1 gives 1.5 dB of IIP3. A more linear
pair helps only while its gm holds, because VG1 grows as A1's gain falls.

### Three changes, tried

Each change was simulated in a trial copy of the project, not committed.
The pair changes alter the drawn op-amp, so they ran on A1 alone as a
schematic (A2 extracted) and are compared with the same copy unchanged. The
passive pole changes only agolf_biquad.

| change | iip3_oob, ss_cold, code 6 | noise at ss_hot, worst of codes 0, 14, 31 | supply |
|---|---|---|---|
| none, A1 extracted (the deck) | 15.84 dBV | 34.79 nV/rtHz | 1.527 mA at tt |
| none, A1 schematic (0.5 ns) | 16.52 dBV | 34.79 nV/rtHz | |
| A1 pair degenerated: tail split in two 96/1 um halves, 1.1 kohm of rppd between the sources (gm R about 1 at tt) (0.5 ns) | 17.59 dBV | 40.40 nV/rtHz (over 40) | 1.528 mA at ss_hot, unchanged |
| A1 pair at higher overdrive, same current: 100/2 um instead of 400/0.5 um (0.5 ns) | 17.35 dBV | 43.12 nV/rtHz (over 40) | 1.511 mA at ss_hot |
| passive pole ahead of A1 (below) | 29.09 dBV (29.39 at 0.5 ns) | 34.82 nV/rtHz | 1.527 mA at tt |

- Degeneration buys 1.1 dB. It lowers A1's gain, so VG1 grows (by about
  4 dB at 10 MHz, estimated from GBW/f) and eats most of the (1 + gm R)^3
  gained in the pair, and the split tail puts both halves' current noise on
  the signal.
- More overdrive at the same current buys 0.8 dB for the same reason and
  costs 8 nV/rtHz of 1/f and thermal noise. Holding gm while raising Veff
  needs current in proportion: +6 dB of IIP3 for each doubling of A1's
  122 uA tail at tt. The 13 dB that the pole gives would take about 550 uA,
  which brings the supply near the idd row's 2.0 mA at tt (1.527 mA today)
  before the second stage is counted. The first-stage loads also set LCS,
  and with it the second stage's current, so that would rise as well.
- Both pair changes are changes to a drawn leaf (schematic and layout
  script). Neither holds the noise row.

### Passive pole ahead of A1

Rin is split into two 2.5 kohm halves (19.08 um of 2 um rppd each, 5.00 kohm
in all with 129.22 ohm/um and 35.1 ohm of heads), and a differential cap_cmim of
about 10 pF joins the two midpoints: eight 28.8 um units in parallel (Magic
draws a cap_cmim up to 30 um a side), 6.6e3 um2, with 20 fF of wire load on
each midpoint. With the source's 50 ohm and the virtual ground on either
side, each midpoint sees about 1.26 kohm, and the pole lies near 6.4 MHz.

- It takes 6.8 dB off VG1 at 10 MHz and 12.3 dB at 20.2 MHz (ss_cold, code
  6: 1.42 and 1.05 mV), so the pair's product should fall by 26 dB. The
  two-tone reads +13.3 dB (29.09 against 15.84 dBV), as that predicts.
- At tt (code 13) the deck reads 23.5 dBV and the same run at 0.5 ns with
  the tolerances halved 27.7 dBV. The product (-127 dBV) then lies at the
  deck's numerical floor at tt, so the figure there is only known to be at
  least about 27 dBV.
- In band the pole is nearly flat: -0.11 dB at 1 MHz, -0.003 dB at 100 kHz.
  The cut-off falls 1.1% before tuning, and the search takes one code less
  at tt and ss_hot. The tester's tone enters at INP, ahead of the pole, so
  the search sees it as the main path does.
- At 200 kHz the cap's 80 kohm is far above the 2.5 kohm across it, so Rin
  and A1 keep their noise gain, and no DC path is added.
- At A1's crossover the cap grounds the midpoint, so Rin looks like 2.5 kohm
  from VG1. That lowers the feedback factor a little and raises pm_int1.

In-band rows with the pole, at the code the tune bench chooses:

| corner | code | cut-off | gain at 100 kHz | rejection at 10 MHz |
|---|---|---|---|---|
| tt | 13 (14 without) | 1.0046 MHz | 5.926 dB | 45.31 dB (40.05) |
| ss_hot | 4 (5) | 1.0121 MHz | 5.947 dB | 46.58 dB (40.03) |
| ss_cold | 6 (6) | 0.9877 MHz | 5.935 dB | 45.57 dB (38.75) |
| ff_cold | 25 (25) | 1.0023 MHz | 5.898 dB | 44.01 dB (39.73) |

| row | corner | with the pole | without |
|---|---|---|---|
| iip3 (in band) | ss_hot | 16.56 dBV | 16.50 dBV |
| noise, code 0 / 14 / 31 | ss_hot | 34.57 / 34.67 / 34.82 nV/rtHz | 34.54 / 34.63 / 34.79 |
| idd | tt | 1.5273 mA | 1.527 mA |
| pm_int1 | ss_cold | 76.92 deg | 72.69 deg |
| pm_int2 | ss_cold | 63.09 deg | 63.09 deg |
| pm_cmfb1 | ss_cold | 73.23 deg | 73.23 deg |
| pm_cmfb2 | ss_cold | 63.73 deg | 63.73 deg |

The codes, cut-off, gain, rejection, iip3 and idd "without" are from the
make test run of commit 13c83e5 (the same circuit). Noise and stb were
rerun on df2b98f beside the trial (stb takes 9 min at ss_cold).

We recommend the pole. It moves the out-of-band IIP3 at ss_cold from 15.8
to 29.1 dBV, over the stretch limit, and costs no current, 0.03 nV/rtHz and
about 0.008 mm2 of MIM. It also adds 5 to 7 dB of rejection at 10 MHz. On
the evidence above every row it touches holds, but only at the corners
listed. Before it lands, every row of signoff/agolf.toml must be shown at
every corner: stb at tt, ss_hot and ff_cold with the test modes, iip3 at
tt, ss_cold and ff_cold, noise at tt, ss_cold and ff_cold, startup, main,
offset, cosim and the crossings of `make crossings`, where ss_hot's code 4
leaves four codes of range. The model must also take the pole and the
pair's cubic before its out-of-band figure can be
compared with this deck.

## The pair's controller

The I/Q pair is served by agolf_ctrl with CHANNELS = 2. Its frame is 9 bits,
{TEST_EN, CH, ATB_SEL[1:0], CODE[4:0]}, and CH moves the one-hot select onto
Q's three enables (ATB_EN3..5). The count saturates at 10, one past a whole
frame, so a 10-bit frame is never taken for a 9-bit one.

### Testbench

tb/agolf_iq_tb.sv holds the controller, one agolf_model on each channel
(both fed the controller's code) and a model of the one test bus. The bus
carries I's output when ATB_EN0 is set, Q's when ATB_EN3 is set, and
nothing when all six enables are low. The model has no common-mode nodes, so
the CMS selects drive the bus without a voltage.

- Frames of 0, 1, 8, 10, 18 and 25 bits, SCLK glitches and SEN glitches write
  nothing, as in agolf_tb. 25 bits is what a wrapping 4-bit count would
  accept.
- Every CH and ATB_SEL is written with TEST_EN 0 and 1, and the six enables
  are checked against the expected word.
- Every change of TEST_EN or ATB_EN is checked: with TEST_EN 0 all six
  enables must be low and the bus undriven.
- I is driven with the sine and Q with the cosine of a 1 MHz tone, as from
  the mixers, so the two outputs are 90 degrees apart and the bus shows which
  channel it carries. At code 0 with CH 0 the bus must match I's phasor
  within 1%, and at code 31 with CH 1 Q's. Both channels must lose gain
  from code 0 to code 31 and stay within 0.01 dB of each other.
- The reset test (tb/agolf_reset_tb.sv) holds a controller of each variant
  on the same inputs and counts the unknown output bits of both.

The planted fault tests/faults/logic_iq_channel_ignored.patch drops CH from
the select, so every select lands on I's enables. The bench then reads 15
failures: every state check made while a word with CH 1 and TEST_EN 1 is
held, and the bus with CH 1 carrying I's tone.

### Flow

Both variants go through ORFS, each in its own work folder
(build/flow/channels1 and channels2). The parameter reaches synthesis
through VERILOG_TOP_PARAMS, which the slang frontend passes as -G. The SDC
takes the frame length from the same variable, so SEN falls at 800 ns for 8
bits and at 900 ns for 9, half an SCLK period after the last rising edge.
With the old fixed 800 ns, the pair's ninth edge (850 ns) would have been
timed against the next frame's SEN fall. The outputs of the pair then have
50 ns after SEN's fall before the next frame, against 150 ns for one filter.

Results of `signoff sim` on commit 4fd1983 (2026-12-23), from the RTL and
from the routed layout:

| bench | figure | CHANNELS = 1 | CHANNELS = 2 |
|---|---|---|---|
| flow | setup slack | 39.8712 ns | 39.8835 ns |
| flow | hold slack | 0.1743 ns | 0.1765 ns |
| flow | route violations | 0 | 0 |
| flow | wall time, 2 cores | 0.8 min | 0.7 min |

The logic bench reads 332 checks, 0 failures and 0 unknown bits after
reset. It takes 49 s on one core, of which agolf_iq_tb takes 20 s for
95 us of simulated time (two models at a 1 ns step). The two flow runs
follow each other and take 1 min 32 s together.

### Failures and fixes

- Icarus refused the bus model's open check, `bus === 0.0`, because `===`
  takes no real operand. The check compares the real with `==` and the
  driven flag with `===`.

## The I/Q pair

The pair (spice/agolf_iq.spice) is two agolf_top with no new leaf. It is
schematic, so it carries 80 fF of wire load on each line that runs along the
mirror axis of its planned layout (VCM, TONE, TEST_EN, D0 to D4, ATBP, ATBN).
Two benches judge it:

- iq_ac runs one AC sweep of the pair at code 14 (100 points a decade, 10 kHz
  to 3 MHz) in each mismatch sample. meas/pair.py reads the gain and phase of
  H_Q / H_I over 100 kHz to 1 MHz, and meas/cutoff.py each channel's cut-off.
- iq_function powers the pair up with the controller (CHANNELS = 2) through
  d_cosim, writes one 9-bit frame (normal mode, CH 1, code 13), and reads the
  pins' word and each channel's gain at 200 kHz over 10 to 15 us.

Figures of the first runs of 2026-12-23 on commit f4d1f04, with RQ, R2 and
R3 still 2 um wide (the leaves extracted, the biquad, mux, top and pair from
their schematics), tt:

| figure | nominal | 20 samples | limit |
|---|---|---|---|
| iq_gain_mismatch_db | 0 | 0.005 to 0.071 | 0.1 |
| iq_phase_mismatch_deg | 0 | 0.063 to 0.434 | 1.0 |
| iq_fc_mismatch_pct | 0 | 0.053 to 0.746 (missed) | 0.5 |
| fc_i_mhz, fc_q_mhz | 0.9924 | 0.9873 to 0.9947 | |
| irr_db | | 46.7 to 60.8 | |
| idd_pair_ma | 3.055 | 2.943 to 3.223 | |
| iq_function gain_db, I and Q | 5.9376, 5.9376 | | 5.5 to 6.5 |

iq_ac takes 14 s a run (about 12 s of CPU a sample with three at once), and
iq_function 59 s. The planted fault iq_code_lines_swapped reads 2.15% at
nominal and 2.09 to 2.27% over three samples.

### Failures and fixes

- iq_fc_mismatch missed in sample 10 of 20 (0.746%) with RQ, R2 and R3
  2 um wide. Runs of 12 seeds with one family's mismatch at a time gave an
  rms of 0.25% from the resistors and 0.025% from the transistors. With the
  biquad's own resistors held at nominal (mm_ok=0), the rest (bias, op-amp,
  mux, loads) gave under 0.007%. The cut-off at -3 dB follows f0 times Q
  with a sensitivity of 1 for a Butterworth section, so it goes as
  RQ / (R2 R3), and the kit's rppd mismatch (1.5%um on sheet, 0.01 um^1.5
  on width) gives 0.175% a channel and 0.247% between channels, as
  measured. A limit of 0.5% is then 2 sigma, which 20 samples often break.
  Fix (first attempt, which met the row): RQ, R2 and R3 at four times their
  area, 4 um wide and 108.84 / 154.05 um long for the same 7.07 and
  10.0 kohm (0.003% from the old values at tt and at -40 C on wcs), about
  0.003 mm2 more a channel. Rin stays 2 um wide, because it sets only the
  gain, and its capacitance would load A1's input. The same 20 samples then
  read at most 0.319% (sample 10), 0.050 dB and 0.280 deg (`signoff sim`
  iq_ac at tt, 2026-12-23, on the change of commit fe23b96). The larger resistors add
  substrate capacitance at the virtual grounds. At ss_cold, where the
  margins are least, stb reads pm_int1 72.18 deg (72.7 before) and pm_int2
  62.86 deg (63.1), and the op-amp's pm_loop 63.27 deg (63.5). Model
  agreement at ff_cold reads 2.45 dB (2.59), noise at ss_hot
  34.78 nV/rtHz (34.79), model_code_step at ss_cold 2.9947%, and tune at tt
  is unchanged to the digit. The benches' next-stage loads (10 kohm, 2 um)
  are the next stage's and stay as they were.
- The pair's operating point took 13 s with ngspice's dynamic gmin stepping,
  once for `op` and again inside `ac`, so a sample took 33 s of CPU. With
  `option gminsteps=0` source stepping reaches the same point (idd 2.97586 mA
  in sample 1 either way) in 5 s, and a sample takes 12 s.
- The image rejection written as 1 - 2g cos p + g^2 cancelled to exactly zero
  at nominal, where the channels agree to ten digits, and the post stopped.
  It is now written as (1 - g)^2 + 4g sin^2(p/2). The nominal run prints
  about 200 dB, which is only the digits written.
- iq_function's first read window ended at the run's last point, and
  10 us + 5 us rounds just above 15 us, so the word check refused the data
  as truncated. The transient now runs to 15.2 us.
- A swap of Q's D1 and D2 would not show at code 14, where both bits are 1.
  The planted fault swaps D0 and D1, which turns 14 (01110) into 13 (01101).
- The first clean-clone CI with the wider resistors (2026-12-23, commit
  fc8d4cb) failed startup at ss and -40 C (both ss_hot and ss_cold at
  -40 C): the zero-current case did not start from the held state. Its
  operating point, with the bias core and the op-amps' LCS and CMC held at
  zero by .ic, no longer converged within ngspice's 100 Newton iterations,
  every stepping method failed, and the transient fallback found the live
  state, so the case read 1000 us. With itl1 = 500 in the startup deck the
  held point converges at every corner (supply 1.4 nA at ss, -40 C), and
  startup at ss_cold reads 1.094 us at worst (`signoff sim`, 2026-12-23).
  The same run's fault opamp_bias_open could not be applied, because its
  patch quoted R3's old size. The patch now quotes the new lines.

### CI time

The pair's benches and faults took the clean-clone `.ci/run` (2026-12-23,
commit 3fbaa9d, green) to 32 min 56 s on 8 cores and 178 min of CPU,
against 30 minutes. The rows took 20.3 min, the faults 9.8 min, and the
four block configurations 2 min after them. Three changes brought it back:

- signoff gives each fault `cores // faults` workers, at least 2, so with
  five faults each reruns its row two runs at a time. opamp_bias_open reran
  startup at four corners and two temperatures, and with A1 dead each run
  took 1 to 3 min (the 10 us ramp case alone 80 s at tt, against 11 s live),
  so that fault alone took 9.8 min. It now fails the noise row, whose bench
  judges each op-amp's LCS and CMC before it prints a figure and reads
  1000 nV/rtHz with A1 dead (checked at tt on a patched copy, LCS1 1 mV).
  The startup row read 1000 us in all eight of that fault's runs in the
  clean-clone CI runs of commits aa93201 and 3fbaa9d.
- bench main reads its window at 10..15 us and stops at 15.2 us, not 20 us.
  Over the row's 24 runs (four corners and 20 samples) of the run of
  3fbaa9d the gain over 10..15 us lies within 0.0006 dB of that over
  15..20 us and the rejection within 0.002 dB.
- The four block configurations run beside the filter's, each into its own
  log that `make signoff` prints after the filter's run.

With them the clean-clone `.ci/run` of commit 18d2cef took 27 min 42 s on
8 cores and 166 min of CPU: the rows 20.0 min, the faults 6.8 min (the
longest, capbank_branch_short, rebuilds the layout and runs model_codes at
four corners), and the block configurations inside that time.

That run already had a saving in stb, made before the pair's benches went in:

- stb started every one of its 130 operating points with 100 failed Newton
  iterations before gmin stepping at tt, ss_cold and ff_cold. With
  `.option noopiter` it goes straight to gmin stepping: 1.2 s against 2.5 s
  an operating point at tt, 2.0 against 3.8 s at ss_cold, 1.1 against 2.7 s
  at ff_cold, and 1.45 against 0.29 s at ss_hot, where Newton alone
  converges. The margins at tt are the same to the digit.

## The op-amp revision

Before this change the op-amp's currents followed no reference. Its
second-stage loads copied a replica of the driver whose gate sat at the
first stage's output CM, and that CM is the gate voltage of the L = 4 um
first-stage loads at half the tail current. The drivers (L = 0.5 um) carried
7.4 x IBIAS at ss_cold and 28 x IBIAS at ff, 85 C, 1.14 V, because the short
device's threshold moves against the long one's with process and
temperature. The op-amp drew 753 uA at tt and 250 uA at ss_cold, and its
loaded GBW was 42 MHz at ss_cold.

The revised op-amp keeps its topology, ports and rows:

- The second-stage loads take their gate from IBIAS, 52 of XMpb's 8/1 um
  fingers against its two, so each carries 26 x IBIAS. XMpb now sits in
  the loads' rows. The replica pair XMr2/XMpr2 and net PB2 are gone.
- The drivers' operating point comes from a replica. The first-stage loads
  and the cross-coupled pair stand on a node VS1, and XMr1, five of the
  drivers' 9/0.5 um fingers with its gate on LCG, carries the whole tail
  current from VS1 to VSS. The first-stage CM loop then sets X1 at the gate
  voltage that gives XMr1's fingers the tail current, and the six driver
  fingers copy that density. VS1 carries common mode only, so the
  differential half-circuit is unchanged.
- The CMFB devices (12/1 um) take the load's current less the driver's.
- The first-stage loads are 120/4 um (their Vgs sits below the drivers' by
  VS1), the cross-coupled pair 5.1/4 um, the input pair L = 0.7 um, Cc
  2 x 28 x 28 um a side (2.36 pF) and Rz 2 x 9.5 um of rppd.

XMr1 works near the edge of saturation (VS1 0.06 to 0.08 V), where it
tracks the drivers' threshold well enough without raising X1 further. With
VS1 above 0.1 V the driver ratio stayed within 8% of tt at every corner and
at the ff hot crossing, but X1 rose to 0.39 to 0.45 V, which cut the input
pair's drain-source voltage and the first stage's gain by 9 dB at tt. With
XMr1 deep in triode (VS1 under 0.05 V) the drivers fell back to 0.64 to 0.67
of the load's current at ss_cold against 0.95 to 1.03 at the ff hot
crossing.

### Figures

From `signoff run signoff/agolf_opamp.toml` on the extracted op-amp, biased
by agolf_bias (`make test` on a clean clone, 2026-12-23, commit a9374fd):

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| IBIAS (uA) | 10.06 | 10.32 | 6.27 | 9.58 | |
| second-stage current over IBIAS, op_i2_ratio | 26.80 | 26.57 | 26.78 | 27.28 | 23.4 to 28.6 |
| driver current over IBIAS | 21.41 | 21.01 | 18.95 | 21.74 | |
| tail and error amplifier over IBIAS | 14.13 | 14.02 | 13.88 | 14.38 | |
| supply current (uA) | 691 | 703 | 429 | 670 | 700 at tt |
| loaded GBW, op_gbw (MHz) | 83.5 | 64.8 | 59.6 | 111.6 | 70 to 140 |
| DC gain, op_dc_gain (dB) | 64.8 | 60.7 | 69.2 | 69.2 | >= 60 |
| input noise at 200 kHz, op_noise (nV/rtHz) | 7.91 | 9.21 | 7.39 | 6.44 | <= 9.31 |
| pm_loop, worst of codes 0 and 31 (deg) | 70.0 | 75.1 | 75.5 | 62.6 | >= 60 |
| pm_cm_loop, worst (deg) | 74.1 | 75.7 | 72.4 | 72.3 | >= 55 |

At the ff, 85 C, 1.14 V crossing (schematic, `signoff sim` of opamp_ratio)
IBIAS is 14.2 uA, the second stage carries 26.7 x IBIAS and the drivers
24.6 x, so the CMFB devices still carry 8% of it. The driver ratio is
lowest at ss_cold, where XMr1 sits deepest in triode.

### GBW, three attempts

op_gbw is missed at ss_cold and ss_hot, and stays on signoff/pending.

1. Loads from IBIAS and nothing else (the old first stage). The second
   stage's current followed IBIAS, but the drivers did not: 7.4 x IBIAS at
   ss_cold, so the GBW stayed at 42 MHz there (schematic), and at the ff
   hot crossing the drivers wanted 28.3 x against the loads' 26.9 x, which
   leaves the CMFB devices nothing.
2. The driver replica under the first-stage loads, with Rz 10 um. The
   extracted op-amp read 62.6 MHz at ss_cold, 68.6 at ss_hot and 117.7 at
   ff_cold, with pm_loop 60.9 deg at ff_cold.
3. Rz 9.5 um, for 2.7 deg of margin on pm_loop. ss_cold reads 59.6 MHz and
   ff_cold 111.6.

The spread is set by gm1/Cc. The input pair is in weak inversion, so gm1
follows IBIAS, which is 6.27 uA at ss_cold and 9.58 uA at ff_cold at the
same -40 C, a ratio of 1.53 (1.44 in gm1). The MIM corners add 1.22, so
the ideal spread is 1.76 against the window's 2.0, and the second stage
and Rz add 7% more. On the schematic, Rz 11 um read 74.6 MHz at ss_cold
with blk_opamp's loop margin at 57.2 deg at ff_cold, and Cc plates of 27 um
with Rz 10 um read 67.9 MHz with 60.4 deg, so no point of Rz and Cc holds
70 MHz at ss_cold and 60 deg at ff_cold together. A MOS nulling resistor
(gate on VDD) made the spread worse (86 MHz at ss_hot against 59 at
ss_cold), because its resistance rises with temperature as well. Holding
the GBW window needs a gm1 that spreads less than IBIAS, which a
weak-inversion pair cannot give at this noise.

### Things that did not work

- Longer drivers (L = 1 um) with the old first stage tracked better (15.1 to
  28.7 x IBIAS) but their gate capacitance held the GBW at ss_cold to 58 MHz.
- The first-stage loads at L = 1 um matched the drivers to 5%, but the
  op-amp's noise at 200 kHz rose to 10.6 nV/rtHz at ss_hot.
- A wider cross-coupled pair buys DC gain at ss_hot but reaches full
  cancellation at ss_cold first: at 5.5 um the first stage's gain was 56
  dB at ss_cold against 43 dB at ss_hot. 5.1 um is the widest with some
  margin (52.7 dB at ss_cold on the schematic).
- The input pair at L = 0.7 um took its 1/f noise down enough to pay for
  the wider loads (9.21 against 9.31 nV/rtHz at ss_hot).

### The filter on the revised op-amp

Every row of signoff/agolf.toml was run again with the revised op-amp drawn
and extracted (`make test` on a clean clone, 2026-12-23, commit a9374fd,
34 min 48 s on 8 cores). What moved, against the run of commit 18d2cef:

| row | before | after | where |
|---|---|---|---|
| cutoff, worst | 1.0085 MHz | 0.99352 MHz | ff_cold |
| gain | 5.910 dB | 5.915 dB | ff_cold |
| iip3 | 16.51 dBV | 14.57 dBV | ss_hot |
| noise | 34.78 nV/rtHz | 34.62 nV/rtHz | ss_hot |
| rejection | 38.74 dB | 39.81 dB | ss_cold |
| pm_int1 | 72.2 deg (ss_cold) | 69.3 deg | ff_cold |
| pm_int2 | 62.9 deg (ss_cold) | 63.9 deg | ff_cold |
| pm_cmfb2 | 62.8 deg | 69.9 deg | ff_cold |
| startup | 1.09 us | 1.54 us | tt, 85 C |
| idd | 1.527 mA | 1.403 mA | tt |
| model_code_step | 2.995% (ss_cold) | 2.985% | ss_hot |
| iip3_oob (model, stretch) | 16.91 dBV | 22.30 dBV | ss_cold |
| iip3_oob_spice (stretch) | 15.90 dBV | 20.27 dBV | ss_cold |
| model_agreement | 2.45 dB | 4.05 dB, missed | ff_cold |

The integrator margins are now lowest at ff_cold, where the op-amp is
fastest, and no longer at ss_cold. The first code step stays under 3% at
every corner, so the bank keeps its sizing. The out-of-band two-tone at
ss_cold rose by 4 to 5 dB on the model and on the transistors alike, so
both stretch rows of the out-of-band IIP3 are met without the passive pole
ahead of A1.

At the crossings (`signoff sim`, extracted op-amp):

| figure | ff, 85 C, 1.14 V | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|
| pm_loop, worst (deg) | 64.9 | 67.2 | 66.4 |
| pm_cm_loop, worst (deg) | 76.0 | 70.2 | 81.0 |
| second-stage current over IBIAS | 26.66 | 26.73 | 26.89 |
| op-amp supply current (uA) | 977 | 547 | 825 |
| IP supply current, bench idd (mA) | 1.983 | | |

pm_loop at ss_bcs_cold was 59.7 deg before, and the IP drew 2.86 mA at the
ff hot crossing.

### IIP3 at ss_hot

The in-band IIP3 at ss_hot fell from 16.51 to 14.57 dBV, against an aim of
+18 dBV. It follows the drivers' overdrive. On the schematic op-amp at
ss_hot (bench iip3):

- six drivers on a five-finger replica: 14.69 dBV
- seven on six: 15.74 dBV, eight on seven: 16.71 dBV, nine on eight: 17.57
  dBV, but each takes the drivers past the loads' current at the ff hot
  crossing (0.99 to 1.03 of it), where the CMFB devices are then off
- Cc of 26 um plates (GBW 15% up): 14.97 dBV
- a narrower cross-coupled pair (4 and 3 um): 14.19 and 13.68 dBV

The old first stage with loads from IBIAS read 17.0 dBV, so the replica foot
costs about 2 dB at ss_hot. The row itself (>= 0 dBV) holds with 14.6 dB to
spare.

### Model agreement at ff_cold

The model's in-band IIP3 at ff_cold is 27.61 dBV and the transistors'
23.56 dBV, 4.05 dB apart against 3. The lower product (2f1 - f2, 100 kHz)
lies at the floor in both. The upper product (2f2 - f1, 700 kHz) reads
-119.25 dBV on the transistors and -127.35 dBV in the model. Attempts, each
with the model bench at ff_cold on the schematic op-amp:

1. More driver fingers (eight on eight): transistors 24.70, model 28.70 dBV,
   still 4.0 dB apart. The model follows the change.
2. The old first stage (no replica foot) with loads from IBIAS: 3.18 dB
   apart, and 2.93 dB with the old input pair. The old op-amp read 2.45 dB
   extracted.
3. On the transistors alone (bench iip3): VS1 held by 1 uF, LCG tied to LCS
   by 1 uF, Cf of 15, 20 and 25 um, an RC between IBIAS and the loads'
   gates, and the cross-coupled pair's sources on VSS each moved the upper
   product by less than 1 dB.

The gap grew when the loads stopped copying the drivers (attempt 2) and
again with the replica foot. The likely cause, not yet shown, is the first stage's common mode reaching the drivers'
current, which the replica loads used to cancel and the model's op-amp has
no path for. The row stays on signoff/pending.

### Failures and fixes

- The model bench failed at tt on the revised op-amp with "opamp_ac printed
  no y_x_im_10m_pout". Its operating point now starts with gmin stepping,
  and ngspice's unbuffered note on stderr landed in the middle of a printed
  value line, because stdout and stderr shared one log. Each ngspice run of
  the model bench now writes stderr to a file of its own, and both are read
  for errors.
- The bench iip3 at ff_cold takes about twice the Newton iterations of the
  old op-amp (11,028 against 4,631 over the first 6 us), on the extracted
  netlist only; the schematic op-amp needs 3,618 whatever the
  cross-coupled pair's width. The cause is not found yet.
