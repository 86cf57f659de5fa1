# AGOLF review table

Each finding of the plan's design review (R1 to R12) and of the second review
of the plan (S1 to S3), with the run or test that shows it closed, or pending
with its reason. "signoff run" is `signoff run signoff/agolf.toml`, whose
figures are from the schematic (no block is drawn yet); a bench named alone is
that bench in that run, at every corner unless a corner is named.

| # | finding, in short | what was built | shown by | state |
|---|---|---|---|---|
| R1 | A probe at OUTP/OUTN never opens the CMFB loop, nor the differential loops that close inside agolf_biquad | agolf_opamp splits its CMFB at CMS (out) and CMI (in); agolf_biquad, and only it, holds a 0 V + 0 A probe at each virtual ground and between each CMS and CMI | stb: pm_int1/2 from the probes at the op-amps' inputs, pm_cmfb1/2 from the CMS-CMI breaks, Tian's method (formula checked on an ideal loop of known gain) | built; the planted broken compensation that must move pm_cmfb is pending (signoff/pending: fault_circuit_cmfb) |
| R2 | The test bus's 10 pF and 1 Mohm on CMS/CMC put a pole inside the CMFB loop | agolf_atbmux: CMS through 234 kohm and CMC through 1.144 Mohm of series rppd (209 k and 1.02 M at ff_cold), OUTP/OUTN through 0.5 kohm rppd and their tgates | stb at codes 0 and 31, normal mode and TEST_EN = 1 with ATB_SEL 0..3, tester loads in benches/harness.inc: pm_cmfb1 >= 74.9 deg, pm_cmfb2 >= 65.7 deg over every case and corner (signoff run, schematic) | closed on the schematic |
| R3 | A stable state with outputs near VDD and the PMOS pairs cut off | CMC drives NMOS beside each second-stage driver, so the CMFB alone pulls the outputs down; error amp's sign checked with CMI at VDD | blk_opamp_cm (cmc_at_cms_vdd_v: CMC at VDD, outputs at 0.02..0.04 V, every corner); startup, four cases at -40 and 85 C at every corner, one of them from outputs forced to VDD | closed on the schematic: settle_us <= 0.72 us over every case, corner and temperature (signoff run); the second-stage loads follow a replica of the driver, so the CMFB device keeps 22..36% of the load current at every corner (doc/design-notes.md) |
| R4 | The NMOS second stage leaves saturation at the two-tone troughs at ss_hot | iip3 prints vout_min_v (lowest of the four op-amp outputs in the window) | iip3 at ss_hot: vout_min_v and iip3_dbv | the drivers' overdrive is above the 0.05..0.06 V of the plan (blk_opamp); iip3 itself is met with margin at ss_hot |
| R5 | A serial port that commits at the 8th SCLK edge accepts bad frames | (controller) | logic bench | pending: the controller is not built (signoff/pending: controller) |
| R6 | ATB_EN decoded from ATB_SEL alone leaves outputs on the pads in normal use | (controller) | logic bench | pending: the controller is not built |
| R7 | The differential source was undefined | benches/harness.inc: one EMF v(vd) into two bench-only controlled sources at {vcm} +- v(vd)/2, 50 ohm each; `.noise v(outp,outn) vd`; every filter bench includes it | tests/test_meas_tones.py (+-6.02 dB cases with their sign, the -26 dBV = 35.4 mV per side level); noise and iip3 decks | closed |
| R8 | Inverted drivers give C = Cfix + (31 - code) Cu | agolf_capbank: two inverters a bit, branch k conducts when Dk = 1 | row cutoff at every corner (the search walks up in C with the code; a falling C sends it the wrong way); blk_capbank prints c_rises = 1 at every corner (`make blocks`, figures in doc/datasheet.md) | closed |
| R9 | A static cubic before the op-amp's pole overstates IM3 | (model) | model_agreement | pending: the model is not built (signoff/pending: model) |
| R10 | The PMOS pair's 1/f noise was missing | input pair W L >= 200 um2 a device, NMOS loads >= 100 um2, gm_n/gm_p = 0.46 | noise at every corner, codes 0, 14 and 31 | closed: see the noise row in the README's table |
| R11 | The noise budget was set at typical, the row binds at the worst corner | budget held at ss_hot | noise at ss_hot | closed: see the noise row in the README's table |
| R12 | Tuning through the ATB tgate into 10 pF errs fc by 2..9% | tgate Ron 385 ohm at ss_cold behind 0.5 kohm of rppd (ATB path 17 MHz into 10 pF, 0.17% roll-off at 1 MHz at ss_cold, blk_tgate); tune runs the tester's search through the test path and measures the main path | tune at every corner: fc 0.9968..0.9985 MHz (signoff run); stb with ATB_SEL = 1: pm_int2 >= 71.6 deg at ss_cold | closed on the schematic |
| S1 | SEN's falling edge both commits the word and clears the count that enables the commit: a race that RTL simulation, d_cosim and default STA all pass | (controller) | to be shown by the logic bench and the flow | not built yet: the rule (no asynchronous clear of the count from SEN; SEN's fall toggles a flag that the SCLK side compares) is in the controller's pending row |
| S2 | The start-up row could pass with the bias dead: 5% of a dead final current, and outputs that rest at VCM through the resistors | benches/startup_post.py takes the 5% about the live current of the gentlest case, which must end above 5 uA; a case whose own final current is under 5 uA never settles (meas.settle), so it fails the row | tests/test_meas_settle.py (a dead bias with both common modes at VCM fails; 5% and 20 mV bounds from both sides); startup at every corner, -40 and 85 C | fixed |
| S3 | The model's cubic outside the Miller loop: its IIP3 about 10 dB low against a 3 dB bound | (model) | model_agreement | not built yet: the rule (two stages, the cubic inside the second with the Miller capacitor around it, coefficients from block runs at the same corner) is in the model's pending row |
