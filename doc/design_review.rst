AGOLF design review
===================

The plan was reviewed before any circuit existed (R1 to R12), read again for
three more cases (S1 to S3), the first working filter was reviewed on its
netlists and benches (V1 to V7), the signed-off filter on its netlists,
benches, RTL, model and documents (V8 to V17), and the change that draws
every leaf cell and adds the I/Q pair before it was built (D1 to D5), the
op-amp whose currents follow the bias (V18, V19 and E3), and then its
documents (V20). Each finding had a concrete failing case.
The table gives that case, its severity, what we changed, and the run or test
that covers it. A finding still open is marked pending, with its reason.

Severity is high where the filter can fail in use or a row of the
specification fails, medium where a figure can be wrong or unshown while the
circuit may be sound, and low for records and form.

Runs are named as follows. "signoff run" is ``signoff run signoff/agolf.toml``,
whose worst figures are in the README. A bench named alone is that bench in
that run, at every corner. The entries R1 to V7 quote the signoff run of
2026-12-22, which simulated both op-amps as the extracted netlist of the
drawn op-amp with the other blocks schematic. R1, V1 and the entries from V8
on quote the signoff run of 2026-12-23 (``make test`` on a clean clone,
commit 13c83e5), in which every leaf cell (op-amp, capacitor bank, bias and
test switch) is its extracted netlist and the parents are schematic. Every
row met in the first run is met in the second. V10 to V13 and V16 quote
``.ci/run`` on a clean clone (2026-12-23, commit aa93201), which gave every
figure of the second run again and added the model's new rows. D4 quotes
``.ci/run`` on a clean clone of commit 18d2cef, which added the I/Q pair and
widened RQ, R2 and R3. V18, V19 and E3 quote ``.ci/run`` on a clean clone of commit
a9374fd, whose op-amp's currents follow the bias, and ``signoff sim`` of the
op-amp at the crossings on the same commit. The configurations of the
blocks alone (signoff/agolf_opamp.toml, agolf_capbank.toml, agolf_bias.toml
and agolf_tgate.toml) ran in the same ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - A probe at OUTP/OUTN never opens the output CM loop inside the
       op-amp, nor the differential loops inside agolf_biquad, so the phase
       margins read NaN or the wrong loop.
     - high
     - agolf_opamp splits its output CM loop at CMS (out) and CMI (in).
       agolf_biquad holds a 0 V and 0 A probe at each virtual ground and
       between each CMS and CMI, and these are wires until stb drives them.
     - stb: pm_int1/2 from the input probes and pm_cmfb1/2 from the CMS-CMI
       breaks, every corner, with the extracted op-amp (signoff run). The
       planted fault tests/faults/cmfb_lead_caps.patch removes the output CM
       loop's lead capacitors from the layout script and the schematic alike.
       It failed pm_cmfb2 in the run of 2026-12-22 (25.1 deg at tt) and now
       fails the row pm_cm_loop of the op-amp alone
       (signoff/agolf_opamp.toml, 13.2 to 26.2 deg over the corners against
       55), caught by that configuration's faults check. Closed.
   * - R2
     - The tester's 10 pF and 1 Mohm on CMS and CMC put a pole inside the
       output CM loop, about 0 to 15 deg of margin with ATB_SEL = 2 or 3.
     - high
     - agolf_atbmux reaches CMS through 234 kohm and CMC through 1.14 Mohm of
       series rppd (209 kohm and 1.02 Mohm at ff_cold), and OUTP/OUTN through
       0.5 kohm and a tgate.
     - stb at codes 0 and 31, normal mode and TEST_EN = 1 with ATB_SEL 0 to 3:
       pm_cmfb1 >= 74.0 deg, pm_cmfb2 >= 64.8 deg (signoff run). Closed.
   * - R3
     - A stable state with every output near VDD and the PMOS pairs cut off
       leaves the filter dead while the bias looks fine.
     - high
     - CMC drives NMOS devices beside the second-stage drivers, so the output
       CM loop alone pulls the outputs down. The second-stage loads follow a
       replica of the driver, so that device keeps 22 to 36% of the load
       current at every corner.
     - blk_opamp_cm (outputs at 0.015 to 0.042 V with CMS at VDD, every
       corner, ``make blocks``) and startup, four cases at -40 and 85 C, one from
       outputs forced to VDD, settle_us <= 0.98 us over five cases (signoff
       run). Closed.
   * - R4
     - The NMOS second stage leaves saturation at the two-tone troughs at
       ss_hot, and iip3 fails there.
     - high
     - Driver L = 0.5 um with Vov 0.085 V at ss_hot. iip3 prints the lowest
       output voltage (vout_min_v). Typical Vov is 0.072 V, above the
       0.05 to 0.06 V first planned, and the row holds.
     - iip3 at ss_hot: 16.53 dBV with the lowest output at 0.171 V (signoff
       run). Closed.
   * - R5
     - A serial port that commits on the 8th SCLK edge accepts 9-bit,
       glitched and 24-bit frames, and a reset synchroniser eats the first
       frame.
     - high
     - rtl/agolf_ctrl.sv shifts only while SEN is high into a count that
       saturates at 9, and writes the word at SEN's falling edge only after
       exactly 8 bits. RSTN is asynchronous with no synchroniser.
     - logic bench (tb/agolf_tb.sv): frames of 0, 1, 7, 8, 9, 16 and 24 bits,
       SCLK and SEN glitches, the first frame after reset, RSTN mid-frame,
       0 failures in 131 checks; flow with SCLK and SEN both clocks in the
       SDC (signoff run). Closed.
   * - R6
     - ATB_EN decoded from ATB_SEL alone leaves the outputs, or CMC, on the
       pads in normal use.
     - high
     - ATB_EN is registered as TEST_EN ? onehot(ATB_SEL) : 0.
     - logic bench: ATB_EN = 0 checked at every output change while
       TEST_EN = 0, and for each ATB_SEL. The planted fault
       logic_atb_ungated (ATB_EN without TEST_EN) fails it (signoff run).
       Closed.
   * - R7
     - With the differential source undefined, .noise read half the gain and
       the two-tone level was 6 dB off.
     - medium
     - benches/harness.inc drives one EMF into two bench-only controlled
       sources at VCM +- vd/2, 50 ohm each, and every filter bench uses it.
     - tests/test_meas_tones.py (the +-6.02 dB cases with their sign, -26 dBV
       as 35.4 mV a side). Closed.
   * - R8
     - Inverting switch drivers give C = Cfix + (31 - code) Cu, so the search
       walks the wrong way.
     - high
     - Two inverters a bit in agolf_capbank, so branch k conducts when
       Dk = 1.
     - blk_capbank c_rises = 1 at every corner (``make blocks``) and at both
       passive crossings (``make crossings``), and the cutoff row (signoff run).
       Closed.
   * - R9
     - A static cubic before the op-amp's pole overstates IM3 by about 40 dB
       at 500 kHz, so the model disagrees with the transistors.
     - medium
     - Replaced by S3.
     - As S3. Closed.
   * - R10
     - Without the PMOS pair's 1/f noise the op-amps alone exceed the noise
       budget.
     - high
     - Input pair 200 um2 a device, NMOS loads 240 um2, gm_n/gm_p = 0.46.
     - noise at every corner, codes 0, 14 and 31: 34.79 nV/rtHz at worst,
       ss_hot, code 31 (signoff run). Closed.
   * - R11
     - A noise budget set at typical leaves 2% margin at ss_hot.
     - medium
     - The budget is held at ss_hot.
     - noise at ss_hot, as for R10. Closed.
   * - R12
     - Tuning through the test tgate into the tester's 10 pF errs fc by 2 to
       9%, and a tune bench on the main path never sees it.
     - high
     - 0.5 kohm of rppd and a 385 ohm tgate (ss_cold) into 10 pF give a
       17 MHz pole, 0.17% roll-off at 1 MHz. The tune bench runs the tester's
       search through the test path and then measures the main path.
     - tune at every corner, fc 0.9971 to 0.9987 MHz (signoff run), and stb with
       ATB_SEL = 1, pm_int2 >= 69.3 deg (ss_cold, code 31). Closed.
   * - S1
     - SEN's fall both commits the word and asynchronously clears the count
       that enables the commit, so a good frame can be lost or half loaded.
     - high
     - No asynchronous clear from SEN. SEN's fall sets its flag to the
       inverse of the SCLK side's copy, and the first SCLK edge that finds
       the two different restarts the count at 1 and copies the flag. An
       empty frame sets the same value again, so the next good frame counts
       from 1.
     - logic bench: code 15 then 16 with SCLK stopped between them gives 16,
       and a good frame after one and after two empty frames is written.
       A flag that toggles instead failed 5 checks there (a copy of the
       RTL, not kept). flow: the SCLK side's registers are timed to SEN's
       fall in the SDC, setup and hold met at slow and fast (signoff run).
       The race itself cannot be shown in RTL simulation. Closed.
   * - S2
     - startup could pass with the bias dead, because 5% of a dead current
       and outputs resting at VCM both look settled.
     - medium
     - The 5% band is taken about the live current of the gentlest case,
       which must end above 5 uA. A case whose own final current is under
       5 uA never settles.
     - tests/test_meas_settle.py and startup at every corner. Closed. V1 extends
       it to each op-amp.
   * - S3
     - A cubic after the op-amp's dominant pole puts the model's IIP3 about
       10 dB low against a 3 dB agreement.
     - medium
     - rtl/agolf_model.sv models each op-amp as a transconductor into the
       first stage's node and a second stage with the Miller capacitor and
       Rz around it. The second stage's current is an odd cubic in its input
       and output voltages, fitted from a two-dimensional DC sweep of the
       extracted op-amp at the corner, because the driver's cubic alone left
       the model 10 dB high (doc/design-notes.md).
     - model_agreement at tt, ss_hot and ff_cold (signoff run). Closed.
   * - V1
     - startup cannot see dead op-amps. With both op-amp bias inputs open,
       three cases printed settle_us = 0 at tt, and no case needed the
       start-up circuit.
     - medium
     - startup judges the core current, each op-amp's bias current (at the
       bias block's output cascodes) and the supply current, each within 5%
       of its live value, besides both output CMs. A fifth case holds the
       bias in its zero-current state through the operating point (.ic on
       the bias nodes, nx and both bias pins) and releases it with the supply
       up.
     - startup at every corner, -40 and 85 C, five cases each (signoff run).
       Since the bias is drawn, the core current is V(nr) over a bench copy
       of XRb and each op-amp's life is its LCS and CMC (D2). The planted
       fault opamp_bias_open failed the row in all eight of its runs
       (1000 us) in the clean-clone CI of commit 3fbaa9d. It now fails the
       noise row, whose bench makes the same live check of LCS and CMC in
       one short run a corner, to keep CI within 30 minutes (D4).
       startup_kick_removed now fails the bias's own row bias_startup
       (signoff/agolf_bias.toml) at -40 C, where the core cannot leave the
       zero state without the kick. Closed.
   * - V2
     - stb at ss_cold fell back to ngspice's transient operating point, and
       tune at ss_hot needed gmin stepping, so an analysis could linearise a
       dead or wrong state.
     - medium
     - A .nodeset in benches/harness.inc on cell ports and agolf_bias nodes.
       Each stb case, noise code and tune .ac run prints the core current,
       both op-amps' bias currents and both output CMs, and prints its figure
       as -1 (noise: 1000, against its maximum) when a current is under
       5 uA or an output CM is more than 20 mV from VCM.
     - stb, noise and tune at every corner in the signoff run, which prints
       no transient-fallback note. On the A1-bias-open copy, noise printed
       1000 and tune -1. Closed.
   * - V3
     - Each op-amp's first-stage CM loop had no stability figure.
     - medium
     - agolf_opamp splits that loop at LCS (sense midpoint, out) and LCG
       (load gates, in), joined in agolf_biquad through a probe. stb breaks
       it as loops 5 and 6 and prints them under pm_cmfb1_deg and
       pm_cmfb2_deg.
     - stb at every corner and in every case, under pm_cmfb1 and pm_cmfb2
       (signoff run, extracted op-amp). Closed.
   * - V4
     - With ATB_SEL = 2 the tester's 1 Mohm draws DC from CMS1 through
       234 kohm, so A1's output CM rises 12.7 mV at tt while the bus reads a
       healthy CMS1.
     - low
     - No change to the circuit. The isolation is kept for the loop's
       stability, and the datasheet states the shift and that the readout is
       the loaded node.
     - blk_atb at the four corners with the extracted op-amp: 11.6 to 13.9 mV
       for either op-amp (doc/datasheet.md). Closed.
   * - V5
     - The review table was not where the specification names it.
     - low
     - This file, doc/design_review.rst, in the one documents folder doc/.
     - The file. Closed.
   * - V6
     - The crossings left out passives against transistors, where the code
       range must still reach 1 MHz.
     - medium
     - ``make crossings`` adds ss MOS with bcs R and C at 1.14 V and -40 C, and
       ff MOS with wcs R and C at 1.32 V and 85 C (benches/crossings.toml). It
       runs tune, stb, iip3 and each block's shortest bench there and at ff,
       85 C, 1.14 V.
     - doc/crossings.md, with the extracted op-amp: cutoff, gain, rejection
       and the four phase margins met at every crossing, codes 26 and 5 at
       the passive crossings, pm_int2 61.3 deg at ss_bcs_cold, iip3 at least
       11.45 dBV (ff_wcs_hot). Two planned op-amp figures are missed at fast and hot
       (DC gain 58.5 dB, gain drop at the swing edge 5.0 dB), and neither is
       a row.
   * - V7
     - Headers of up to 36 lines, device comments that differ only in
       digits, no capital section labels, review numbers in circuit comments.
     - low
     - Cells, benches, measurement code, its tests and the documents
       rewritten in the team's style, with the sizing derivations moved to
       doc/design-notes.md.
     - The files. Closed.
   * - V8
     - The op-amp alone was judged at an ideal 10 uA, while agolf_bias gives
       6.26 uA at ss_cold. There the op-amp draws 213 uA, not 406, and
       pm_loop reads 63 to 65 deg, not 68.5 to 70.7.
     - high
     - opamp_loop, blk_opamp and blk_opamp_cm take IBIAS from agolf_bias (IB2
       into a copy of the other op-amp's bias diode), drawn, in
       signoff/agolf_opamp.toml. A case is live when IBIAS is above 1 uA,
       the op-amp's own supply current 20 to 150 times IBIAS and its output
       CM within 50 mV of VCM, so the window follows the corner's bias.
     - pm_loop in signoff/agolf_opamp.toml at every corner: 63.5 deg at ss_cold (IBIAS 6.27 uA, the op-amp
       250 uA), 70.2 at ff_cold, 77.1 at tt and 82.1 at ss_hot.
       opamp_loop prints IBIAS and the op-amp's current at each corner.
       Closed.
   * - V9
     - The switch rule (Ron x C of each branch under 1% of the nominal RC
       product at ss_cold) was printed and judged by nothing, so a switch ten
       times too weak passed every row.
     - medium
     - The locked rows switch_rc, code_step, range_low and range_high on the
       drawn bank alone, in signoff/agolf_capbank.toml with bench capbank.
     - switch_rc 0.554% at ss_cold (0.88 ns against 1.59 ns), at most 0.522%
       at the other corners. The planted fault capbank_switch_narrow draws the
       largest switch at a quarter of its width in the layout script and the
       schematic, and fails switch_rc (1.89% at ss_cold). Closed.
   * - V10
     - model_code_step passes a reversed or flat bank, since a step of zero
       or less only prints a line.
     - medium
     - model_codes prints each of the 31 steps of the model's cut-off as
       step_pct, and the row holds every one between 0 and 3%. signoff meets
       a figure equal to a row's min, so the bench also stops with an error
       on a step that prints as 0.0000.
     - model_codes at every corner (signoff run): steps of 1.479 to 2.995%.
       The planted fault capbank_branch_short gives steps of -0.084% next
       to one of 5.16% and fails the row. Closed.
   * - V11
     - The model's out-of-band IIP3 leaves out the input pair, and the
       transistors read more than 10 dB below it at tt and ss_cold.
     - high
     - The model's input transconductor carries the pair's odd cubic from a
       DC sweep of the extracted op-amp at the corner. A new bench,
       model_oob, runs benches/iip3_oob.sp (tones at 10 and 20.2 MHz, IM3 at
       200 kHz, the product referred to the input through the 200 kHz gain)
       beside the model at ss_cold, at the code the search picks there. Own
       rows iip3_oob_spice (stretch, at least 20 dBV) and
       model_oob_agreement (at most 3 dB).
     - model_oob at ss_cold (signoff run): model 15.77 dBV against
       transistors 15.84 dBV, 0.07 dB. The stretch rows iip3_oob (16.91 dBV,
       model, code 14) and iip3_oob_spice (15.84 dBV) miss +20 dBV at
       ss_cold and stand on signoff/pending. doc/design-notes.md records a
       passive pole ahead of A1 that read 29.1 dBV there in a trial. Closed
       for the model, the circuit's linearity open.
   * - V12
     - The model misses the transistors by 4.6 dB at ss_cold, a corner that
       model_agreement does not name.
     - medium
     - The sweeps span 1.5 times the swing of a linear run of the model at
       the corner, the first stage is swept with X1's common mode free, each
       cubic is fitted along the path the signal takes, and the model
       carries each op-amp's output common mode with its CMFB. Three
       attempts are recorded in doc/design-notes.md. Own row
       model_agreement_all holds the 3 dB at every corner.
     - model at every corner (signoff run): 1.68 dB at tt, 1.16 at ss_hot,
       0.00 at ss_cold and 2.59 at ff_cold. Closed.
   * - V13
     - The model fails silently on an X code, never clips, and counts
       unconverged steps without a word.
     - medium
     - rtl/agolf_model.sv raises $error on each unknown code and holds its
       state until the code is known, warns once for each run of
       unconverged steps, and clamps each output side to the rails.
     - logic bench (agolf_model_tb in tb/agolf_tb.sv): an X and a Z code
       flagged, a forced unconverged step reported, 1.2 V in giving an
       output inside the rails, and the committed parameters of each corner
       run with a gain near 6 dB, in 0 failures of 157 checks (signoff
       run). Closed.
   * - V14
     - The second stage's current has no reference, and its replica devices
       XMr2 and XMpr2 were drawn unlike the drivers and loads they copy.
     - medium
     - XMr2 is one 9/0.5 um driver finger at the end of the drivers' row and
       XMpr2 six 8/1 um load fingers in the load row, so each copies its
       devices' own finger (each load is 1.47 times its driver at tt). Setting
       the second stage's current by a ratio to the bias is a later op-amp
       revision and stays open.
     - offset with 20 mismatch samples at ff, 85 C, 1.14 V (``make crossings``,
       doc/crossings.md): sigma 1.27 mV. opamp_loop prints the op-amp's supply
       current at every corner, 250 uA at ss_cold to 754 uA at tt. The drawn
       replica is closed, the ratio to the bias open.
   * - V15
     - ``make demo`` failed on a clean clone, with no layout built.
     - low
     - demo depends on layout.
     - ``make demo`` on a clean clone: the layout, then the tuned filter at tt in
       61 s (2026-12-23), printing cutoff 0.99232 MHz, gain 5.929 dB and
       rejection 40.05 dB. Closed.
   * - V16
     - An integrator cannot use the IP from the documents alone.
     - medium
     - ``make netlist`` writes the extracted leaves into build/extracted/,
       and examples/agolf_top_tt.sp runs agolf_top at tt in plain ngspice
       with the kit's libraries, the OSDI models and the include order
       (``make example``). The README has a section on using the IP. The
       datasheet gives the source and load beside the gain figures, the
       tester's conditions and end cases (``make tester``), the codes that
       the search measures (tune prints codes_measured), the 16 loop-break
       sources, the corrected SEN-glitch rule, the model's ports and its
       parameters at each corner (rtl/agolf_model_corners.svh, generated by
       ``make model-params``), and the run of every figure by date and
       commit.
     - ``make example`` in ``make test`` on a clean clone: gain 5.929 dB,
       cut-off 0.9924 MHz, rejection 40.05 dB and 1.527 mA at tt, as the
       tune bench reads. The logic bench runs the model from the committed
       parameters at each corner. Closed.
   * - V17
     - CI took 35 to 37 minutes on 8 cores, 18 of them planted faults
       rerunning stb and startup at every corner.
     - low
     - Each fault on the shortest row that catches it: startup_kick_removed
       on the bias alone, cmfb_lead_caps on the op-amp alone, the bank's
       faults on the bank alone. startup's largest time step is 100 ns.
       .ci/run prints its own elapsed time.
     - .ci/run on a clean clone: 23 min 46 s, of which signoff/agolf.toml took 21 min 22 s
       (16 min the rows, 5 min the faults) and the four block
       configurations about 2 min. Closed.
   * - D1
     - The bank could not meet both range rows with the plan's unit (each
       missed by 0.7 fF).
     - high
     - One unit of 14.79 um (330.5 fF) for the whole bank: 34 fixed units and
       binary branches of 1 to 16 units, sized on the extracted bank with its
       A-B parasitic and the off branches' coupling into B counted. 35 fixed
       units missed range_low on the drawn bank (doc/design-notes.md).
     - capbank: c0_rel 0.7161 and c31_rel 1.3568 at tt, steps 1.48 to 2.94% at
       every corner. model_code_step reads at most 2.995% at ss_cold against 3%.
       Closed.
   * - D2
     - Drawing the bias broke the benches: device reads inside it void a run,
       and .ic or .nodeset on unlabelled nets is dropped, so the zero-current
       case starts live.
     - high
     - nb, pb, nr, ncas and nx are labelled on metal in the bias's top cell,
       and no bench reads a device inside a drawn cell. The benches judge
       V(nr) over a bench copy of XRb, each op-amp's LCS and CMC, and the
       supply current. The held case counts only if its supply current at
       t = 0 is under 1% of the live one.
     - startup at every corner and bias in signoff/agolf_bias.toml at -40 and
       85 C (bias_startup at most 0.066 us). Both faults on start-up are caught.
       Closed.
   * - D3
     - With every leaf drawn, faults that patch only a schematic change
       nothing that is simulated and stop being caught.
     - high
     - Every circuit fault in a drawn cell patches its layout script and its
       schematic, with build = "make layout": startup_kick_removed,
       capbank_branch_short, capbank_switch_narrow and cmfb_lead_caps.
     - The faults checks of the signoff runs: all caught. Closed.
   * - D4
     - The pair's rows as first planned cost at least 5 more minutes of CI.
     - medium
     - The mismatch rows read one AC run of the pair per sample at code 14
       (14 s a run), and iq_function runs at tt alone with a 10..15 us
       window. The pair's first green CI still took 32 min 56 s (commit
       3fbaa9d). stb starts its operating points with gmin stepping, bench
       main reads 10..15 us, opamp_bias_open guards the noise row instead of
       the eight slow runs of startup, and the block configurations run
       beside the filter's (doc/design-notes.md, CI time).
     - ``.ci/run`` on a clean clone (2026-12-23, commit 18d2cef): 27 min
       42 s on 8 cores and 166 min of CPU, the rows 20.0 min and the faults
       6.8 min. Closed.
   * - D5
     - Four banks drawn with a dummy ring take at least 0.029 mm2 each, far
       over the area budget.
     - low
     - The fixed units form the array's ring in place of dummies.
     - agolf_capbank.area_um2 = 20,184 um2 (0.0202 mm2 against about 0.018
       planned). The leaf cells of one filter come to 0.141 mm2 (two
       op-amps, four banks, the bias and eight test switches) against the
       plan's 0.14 mm2, before the biquad's resistors and wiring are drawn.
       No row bounds the area. Closed for the bank.
   * - V18
     - The op-amp's currents follow no reference: it draws 753 uA at tt and
       250 uA at ss_cold, its loaded GBW is 95 MHz at tt and 42 at ss_cold,
       and the IP draws 2.5 to 2.9 mA at fast and hot.
     - high
     - The second-stage loads copy XMpb 26:1 from IBIAS, and a replica of
       five driver fingers under the first-stage loads (XMr1, net VS1) sets
       the drivers' operating point from the tail current, so every current
       of the op-amp is a ratio of IBIAS (doc/design-notes.md, The op-amp
       revision).
     - op_i2_ratio 26.57 to 27.28 at the four corners and 26.66 to 26.89 at
       the crossings (23.4 to 28.6). Supply current 691 uA at tt and 429 uA at
       ss_cold; the IP draws 1.403 mA at tt and 1.983 mA at the ff hot
       crossing. op_gbw reads 59.6 MHz at ss_cold and 64.8 MHz at ss_hot
       against 70, pending with three attempts; op_dc_gain (60.7 dB at
       ss_hot) and op_noise (9.21 nV/rtHz at ss_hot) are met. The fault
       opamp_load_mirror_quarter (the loads drawn at a quarter of their
       fingers) fails op_i2_ratio. Open for op_gbw.
   * - V19
     - Margins near zero: the first code step 2.995% at ss_cold against 3%,
       pm_loop 59.7 deg at ss_bcs_cold, pm_int2 63.1 deg at ss_cold.
     - medium
     - The revised op-amp; the bank keeps its sizing because the step stays
       under 3%. The nulling resistor is 9.5 um for margin at ff_cold, now
       the fastest corner.
     - model_code_step 2.985% worst (ss_hot). pm_loop 62.6 deg at ff_cold,
       67.2 deg at ss_bcs_cold and 64.9 deg at the ff hot crossing
       (doc/crossings.md). pm_int2 63.9 deg at ff_cold. Closed.
   * - E3
     - A current set by a ratio to IBIAS follows IBIAS (0.62 to 1.41 of tt),
       so a window on the current itself fails, the IP's budget must hold at
       the ff hot crossing, and tuning fixes RC, not GBW x RC.
     - medium
     - op_i2_ratio judges I2 over IBIAS, measured with the outputs held at
       VCM (bench opamp_ratio); op_gbw judges the loaded GBW.
     - As V18. The budget holds at the ff hot crossing (1.983 mA against
       2.4). The GBW spread between ss_cold and ff_cold is 1.87:1, against
       the window's 2:1, so op_gbw is pending. Open with V18.
   * - V20
     - Documents gave the previous op-amp's figures (IP 2.86 mA at fast and
       hot) as the shipped design's, and no tune temperature.
     - medium
     - Withdrawn or headed as the previous op-amp's; a9374fd figures; tune
       at 27 C.
     - doc/crossings.md, doc/datasheet.md. Closed.
