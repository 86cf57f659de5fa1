# AGOLF design notes

One entry per design failure met: date, block, symptom (with the run), cause,
fix. Figures are from the schematic unless marked.

## 2026-12-22 agolf_bias: outputs 14% above the core
- Symptom: `signoff sim signoff/agolf.toml blk_bias --corner tt` gave IB1 = IB2 =
  11.43 uA against a 10.0 uA core.
- Cause: this kit's NMOS has gds/Id of about 0.3/V even at L = 2..8 um; the
  outputs sat at Vds 0.67 V against 0.33 V in the diode.
- Fix: a stacked diode (XMn1c) sets the gate of output cascodes (XMoc1,
  XMoc2), so each output device sees the diode's Vds; 10.05 uA at tt.

## 2026-12-22 agolf_bias: start-up fighting the running core
- Symptom: blk_bias at ss_cold: the start-up sense node nx sat at 0.42 V while
  the core ran (0.34 V at ff_cold), the kick device stayed half on and IB fell
  to 6.1 uA.
- Cause: the start-up pull-up gave 1.5..2.7 uA, about what the XMsu2 mirror
  could sink.
- Fix: XMsu1 made a 0.3/40 um PMOS (0.26..0.44 uA), XMsu2 a 4/2 um mirror
  (about 5 uA when live): nx now sits at 3..5 mV at every corner.

## 2026-12-22 agolf_bias: ramps alone did not show the start-up was needed
- Symptom: with the kick device XMsu3 removed, the supply ramps of blk_bias
  still came up, through coupling.
- Cause: a ramp's displacement currents can start a beta multiplier; a bias
  that sits in its zero-current state is a different case.
- Fix: blk_bias also starts from the zero-current state held by .ic. Without
  XMsu3 that case stays dead and the ss_cold ramps take 12..14 us; with it
  every case settles in 0.03..0.13 us.

## 2026-12-22 agolf_capbank: branch 0 switch weaker than planned
- Symptom: blk_capbank at ss_cold: branch 0's switch reads 2.31 kohm (Ron C =
  0.82 ns) against 1.93 kohm expected from scaling the wider branches.
- Cause: narrow-width effect: the 1 um device is about 14% weaker per um.
- Fix: none needed: 0.82 ns is about half the 1.59 ns limit, so the widths
  stay binary.

## 2026-12-22 benches: a comparison in .control wrote a file
- Symptom: every settle time of blk_bias read 0, and a file named
  `0.05*abs(fin)` appeared in the run folder.
- Cause: in ngspice's control language `let y = a > b` is output
  redirection, not a comparison.
- Fix: the benches compare with gt, lt and le only.

## 2026-12-22 measurement tests: a cubic in a B source gave no IM3
- Symptom: the two-tone test deck of tests/cases gave IM3 at 100 kHz of
  9.7e-9 V against 1.3e-4 V expected.
- Cause: in an ngspice B source `v(x)^3` is |x|^3, an even function.
- Fix: the deck writes `v(x)*v(x)*v(x)`.

## 2026-12-22 meas.cutoff: interpolation error at 20 points a decade
- Symptom: a test with fc between grid points, 20 points a decade, read
  927.3 kHz for 930 kHz (0.29%, over a 0.2% bound).
- Cause: the true limit of straight lines in log f at that density.
- Fix: the test bound at 20 points a decade is 0.4%, and a second case at 100
  points a decade holds 0.05%; the tune bench sweeps at 100 points a decade.

## 2026-12-22 agolf_opamp: DC gain 49.6 dB in the first cut
- Symptom: blk_opamp at tt: 49.6 dB against the 60 dB the plan asks.
- Cause: this kit's NMOS has an intrinsic gain of about 35 at L = 4 um and
  Vds 0.33 V: the first stage gave about 33 dB, the second about 15 dB; a
  self-cascode load gained only 1.2 times.
- Fix: a small cross-coupled NMOS pair (XMx1p/n) cancels about 70% of the
  first stage's output conductance (+10.8 dB); 61.3 dB at tt.

## 2026-12-22 agolf_opamp: output common mode lost with a self-cascode load
- Symptom: blk_opamp: output CM at 0.15..0.21 V.
- Cause: the load's Vgs rose from 0.33 to 0.37 V, the drivers drew 290 uA
  against a 268 uA PMOS load and the CMFB device was cut off.
- Fix: plain L = 4 um loads, drivers sized for 72% of the load current at tt,
  the CMFB device carrying the rest.

## 2026-12-22 agolf_opamp: differential PM 55 deg at ss_cold
- Symptom: blk_opamp at ss_cold: 55 deg.
- Cause: the nulling resistor (0.43 kohm) left the zero far from the second
  pole.
- Fix: Rz = 0.94 kohm: at least 73 deg at every corner in blk_opamp.

## 2026-12-22 agolf_opamp: CMFB PM 42 deg (37 in test mode)
- Symptom: blk_opamp_cm: 42 deg, 37 with the tester's load.
- Cause: above about 0.3 MHz the Miller capacitors bring the output CM
  impedance down from Rout to about 1/gm2, a pole-zero pair; CMS (50 kohm into
  the error amp's gate) added a pole. Capacitance at CMC made it worse.
- Fix: averaging capacitors 0.1 -> 0.73 pF, the CMFB device 48/1 -> 24/1 um,
  error-amp mirror L 2 -> 1 um: at least 65 deg in blk_opamp_cm.

## 2026-12-22 benches: ngspice noise and plots
- Symptom: the first op-amp noise figure read 89 uV/rtHz; meas gave nothing
  on a noise plot; vectors of one .ac run were missing in the next.
- Cause: inoise_spectrum is already in V/rtHz (a sqrt too many); meas does
  not work on noise plots; vectors belong to their plot.
- Fix: no sqrt; the benches read fixed points of the noise sweep; vectors of
  an earlier plot are named as {$plot}.vector.

## 2026-12-22 meas.iip3: an IM3 product under the numerical floor
- Symptom: signoff run, iip3 at ff_cold: no figure; the post step refused the
  IM3 product at 100 kHz (2.5e-7 V, under 1e-6 of the 0.26 V swing).
- Cause: at ff_cold the filter is so linear that the lower product falls
  under what the transient resolves; the measurement refused the whole
  figure although the other product, 11 dB higher, sets the lower IIP3.
- Fix: a product under the floor gives a bound on its IIP3; the lower IIP3 is
  printed when the other product is measured and lies under that bound, and
  the call still fails otherwise (tests in tests/test_meas_iip3.py, both
  sides). The IM3 was checked to be the circuit's, not the simulator's: at tt
  the same figure came from reltol 1e-5 and 2e-6 (-23 dBV tones: 17.26 and
  17.25 dBV).

## 2026-12-22 agolf_opamp: outputs at 0.16 V at fast and hot
- Symptom: signoff run, startup at ff_cold with temp = 85: every case ended
  with the output common modes at 0.16 and 0.17 V (bias 15.1 uA) and never
  settled; blk_opamp at the same point, with an ideal 10 uA, read 0.256 V.
- Cause: the second-stage PMOS loads mirrored IBIAS (L = 1 um) while the
  drivers (L = 0.5 um) took their gate voltage from the L = 4 um first-stage
  loads. The driver's share of the load current moved from 37% (ss_cold) to
  over 100% (ff, 85 C): the CMFB device, which can only pull down, was cut off.
- Fix: the loads' gate PB2 comes from a 1/16 replica of the driver (XMr2, same
  L, gate at XCM1) into a diode (XMpr2), so each load carries 1.28..1.56 x its
  driver's current at every corner (blk_opamp) and the CMFB device 22..36% of
  it. startup at ff_cold, 85 C: 0.30 us.

## 2026-12-22 agolf_opamp and agolf_atbmux: A2's loops at 54 deg in test mode
- Symptom: signoff run, stb at ss_cold: pm_int2 54.2 deg and pm_cmfb2 53.7 deg
  with TEST_EN = 1, ATB_SEL = 1 (the tester's 10 pF on A2's outputs through
  the 385 ohm tgate); pm_int2 60.2 deg in normal mode at code 31.
- Cause: A2's loop crosses at 25..45 MHz, where 10 pF is 350..640 ohm: the
  tester is a capacitive load on A2's output, a second non-dominant pole; the
  0.94 kohm nulling resistor left the zero above the second pole at ss_cold.
- Tried, one at a time, stb at ss_cold: Rz 1.5 kohm (pm_int2 65.9 deg, but the
  DM crossover moved to 200 MHz at ff_cold); Cc 2.5 -> 3 pF (56.4 deg); wider
  drivers 96 um (67.0 deg, +0.3 mA); 1 kohm in series with each OUT tgate
  (60.1 deg, pm_cmfb2 62.4 deg); the replica load above (cmfb2 62.1 deg).
- Fix: the replica load, Rz 1.2 kohm and series rppd in each OUT path of the
  mux. With 1 kohm: pm_int2 >= 66.6, pm_cmfb2 >= 73.0 deg at ss_cold, but the
  ATB pole fell to 10.7 MHz and its roll-off at 1 MHz to 0.43% (blk_tgate),
  over the plan's 0.3%. With 0.5 kohm: pm_int2 >= 66.6 deg (normal mode sets
  it now; 71.6 deg with OUT on the pads), pm_cmfb2 >= 68.7 deg, ATB pole
  17 MHz and 0.17% roll-off at ss_cold.

## 2026-12-22 benches: ngspice's transient fallback took code 0
- Symptom: stb at ss_cold, code 31 with ATB_SEL = 3: the operating point
  failed gmin and source stepping, ngspice's transient fallback converged, and
  pm_int1 read 79.4 deg, code 0's figure, against 76.7 deg in the other modes.
- Cause: the logic pins are PWL sources that rise from 0 at t = 0; the
  fallback takes the t = 0 value, so it solved the filter at code 0 in normal
  mode, and the AC analysis linearised that state.
- Fix: benches/harness.inc holds each pin at its level from t = 0 when
  tedge = 0, which the op, ac and noise decks (stb, noise, offset, response,
  tune) now use; the transient decks keep their edges.
