# AGOLF

AGOLF is an analog IP for a zero-IF receiver on IHP SG13G2: a tunable active-RC
channel-select filter. It is a fully differential Tow-Thomas biquad, a
second-order Butterworth low-pass with a 1.00 MHz cut-off and +6 dB of gain, on
the kit's 1.2 V devices (1.14..1.32 V, -40..85 C). Switched binary cap_cmim
matrices set both integrating capacitors from a 5-bit code. A test mode lets a
tester set that code: it puts a tone on the input and reads the output, or
either op-amp's common-mode nodes, on an analog test bus. A SystemVerilog test
controller (rtl/agolf_ctrl.sv) holds the code and the test-bus select behind a
three-wire port, and a real-number SystemVerilog model (rtl/agolf_model.sv)
takes its parameters from block runs of the circuits.

## Block diagram

```
            TONE ──tg──┐ (TEST_EN)               ┌──────── Tow-Thomas biquad ────────┐
  INP ──────────────┬──┴── Rin ─┬─ VG1 ─[A1]─ V1 ─┬─ R2 ─ VG2 ─[A2]─ OUTP ──┬── next stage
  INN ──────────────┤  VCM ─tg─ │  C1=CB1 (V1↔VG1) │   C2=CB2 (OUTP↔VG2)     │   (10k to VCM, 1 pF)
                    │           │  RQ (V1↔VG1)     │                          │
                    │           └──────── R3 (cross-coupled, OUT→VG1) ───────┘
  VCM (0.30 V) ── both CMFBs, test switch          D0..D4 (code) ── CB1p/n, CB2p/n switch drivers
  BIAS (beta multiplier + start-up) ── IB1 → A1, IB2 → A2
  ATB mux: {OUTP,OUTN} | {CMS1,CMC1} | {CMS2,CMC2} → ATBP/ATBN (one-hot ATB_EN[2:0]);
           OUT through 0.5 kohm, CMS through 234 kohm, CMC through 1.14 Mohm of rppd
```
Each branch is drawn once; every path is differential, and R3 is cross-coupled
for the loop's sign. The cells, one a file in spice/:

| cell | what it is |
|---|---|
| agolf_opamp | two-stage Miller op-amp (PMOS pair, NMOS second stage, RC nulling), its own CMFB with an error amp; the output CM loop splits at CMS/CMI and the first stage's CM loop at LCS/LCG; drawn |
| agolf_bias | beta multiplier on rppd with a re-arming start-up, two 10 uA sinks; drawn |
| agolf_capbank | one 330.5 fF cap_cmim unit: 34 fixed units and 31 in binary branches, an NMOS switch at the virtual-ground side of each branch, conducting when its bit is 1; drawn |
| agolf_tgate | CMOS transmission gate with its own enable inverter; drawn |
| agolf_biquad | the two integrators: 2 op-amps, 4 capbanks, rppd Rin, RQ, R2, R3, the loop-break probes |
| agolf_atbmux | the analog test bus |
| agolf_top | the IP: bias, biquad, test switches, test bus |

The logic, one a file in rtl/:

| module | what it is |
|---|---|
| agolf_ctrl | the test controller: SCLK, SDI, SEN and RSTN in, D0..D4, TEST_EN and ATB_EN0..2 out |
| agolf_ctrl_cosim | the controller with one input and one output vector, for ngspice's d_cosim |
| agolf_model | the filter as a real-number model, each op-amp in two stages with the second stage's cubic inside its Miller loop |

Pins, the serial frame, the tuning procedure and block figures: [doc/datasheet.md](doc/datasheet.md).

## Using the IP

The IP is agolf_top. Its netlist is the four drawn leaf cells as extracted
from their layouts, then the schematic parents agolf_atbmux, agolf_biquad and
agolf_top, in that order (no file includes another):

    make netlist    # build/extracted/agolf_opamp.spice, agolf_bias, agolf_capbank and agolf_tgate
    make example    # make netlist, then ngspice on examples/agolf_top_tt.sp in build/example/
    make tester     # the tester's read in test mode at tt, examples/agolf_top_tester_tt.sp (about 4 min)

`make netlist` builds the layouts and writes each leaf's netlist with
`signoff extract signoff/agolf.toml`, the same netlist that every row of the
filter simulates, and fails when one is missing. examples/agolf_top_tt.sp is
a plain ngspice deck. It loads the kit's tt sections for MOS, resistors and
capacitors and the kit's OSDI models, includes the netlist, holds agolf_top
at code 14 in normal mode between the benches' source and loads, and prints
the gain, cut-off, rejection and supply current. The deck loads the OSDI
models itself and needs no .spiceinit. It finds the kit through
`$PDK_ROOT`, which ngspice expands in the deck's paths, so PDK_ROOT must be
exported (the targets stop when the kit is not under
`$PDK_ROOT/ihp-sg13g2`). With an ngspice that does not expand it, put the
kit's path in the deck's seven `$PDK_ROOT` paths instead. The deck's
includes are relative to the deck itself, so it runs from any folder.

agolf_biquad holds 16 ideal loop-break sources (0 V and 0 A, wires in every
analysis), which the netlist keeps until the biquad is drawn. The datasheet
gives the deck's figures, the source and load behind every gain figure, and
the tester's conditions for tuning. The three targets run `make layout`
first, so none of them may run beside a `signoff sim` in the same tree.

The behavioural model is rtl/agolf_model.sv, with its parameters per corner
in rtl/agolf_model_corners.svh, a file generated from the block runs at each
corner. Its ports and parameters are in the datasheet.

## Results

Every figure below comes from one run of `make test` on a clean clone
(2026-12-23, commit 13c83e5), which runs `signoff run` on each configuration
in signoff/. Every leaf cell is drawn (layout/, built by `make layout`): the
op-amp, the capacitor bank, the bias and the test switch are simulated as
their **extracted** netlists in every figure, and the parents (biquad, test
bus, top) are **schematic** with their rppd resistors and estimated wire
loads. signoff's table marks the rows of the benches with the controller
(function, function_typical, function_mismatch, cosim_shift) "met on the
schematic", because those decks hold the kit's sg13g2_buf_1 as its SPICE
netlist between d_cosim and the pins. Each figure is the worst over the four
corners of the specification (tt; ss at 1.14 V and 85 C; ss at 1.14 V and
-40 C; ff at 1.32 V and -40 C), unless the row names one corner. Every bench
drives the filter from a 100 ohm differential source (50 ohm a side) at
0.30 V and loads each output with the next stage (10 kohm of rppd to a
virtual ground at VCM and 1 pF). Each gain is from the source's open-circuit
voltage to the outputs, so it includes the 0.09 dB that 50 ohm loses against
the 5 kohm input resistor a side.

| row | limit | worst figure | where |
|---|---|---|---|
| cutoff, -3 dB after tuning | 0.97..1.03 MHz | 1.0083 MHz (all corners 0.9923..1.0083) | ff_cold |
| gain at 100 kHz, tuned | 5.5..6.5 dB | 5.913 dB | ff_cold |
| iip3, two tones of -26 dBV | >= 0 dBV | 16.50 dBV | ss_hot |
| noise at 200 kHz, input-referred | <= 40 nV/rtHz | 34.79 nV/rtHz | ss_hot, code 31 |
| rejection at 10 MHz | >= 34 dB | 38.75 dB | ss_cold |
| pm_int1 (A1's loop) | >= 60 deg | 72.7 deg | ss_cold |
| pm_int2 (A2's loop) | >= 60 deg | 63.1 deg | ss_cold, code 31, ATB_SEL 2 |
| pm_cmfb1 (A1's two CM loops) | >= 55 deg | 71.7 deg | ff_cold |
| pm_cmfb2 (A2's two CM loops) | >= 55 deg | 62.9 deg | ff_cold, code 0, output on the bus |
| startup, five cases at -40 and 85 C | <= 20 us | 1.10 us | ss_hot, 85 C, from the held zero-current state |
| idd | <= 2.0 mA | 1.527 mA | tt only |
| function_typical, the whole IP from power-up with the controller through d_cosim, released by RSTN, -26 dBV at 200 kHz beside a -20 dBV blocker at 10 MHz | 5.5..6.5 dB | 5.939 dB | tt |
| function, the same at every corner, code from the controller's reset through d_cosim | 5.5..6.5 dB | 5.919 dB | ff_cold |
| function_mismatch, 20 mismatch samples (own row) | 5.5..6.5 dB | 5.900 dB (5.900..5.958) | tt |
| cutoff_mismatch, the tester's search in each of 20 samples (own row) | 0.97..1.03 MHz | 1.0110 MHz (0.9907..1.0110) | tt |
| offset_sigma (stretch) | <= 8 mV | 1.41 mV, sigma of 20 samples | tt |
| model_agreement, the model's in-band IIP3 less the transistors', magnitude | <= 3 dB | 0.66 dB (model 26.12, transistors 25.46 dBV) | ff_cold; tt 0.01, ss_hot 0.33 |
| iip3_oob (stretch), the model, tones at 10 and 20.2 MHz | >= 20 dBV | 29.02 dBV | ss_cold |
| model_code_step, the model's largest cut-off step between adjacent codes (own row) | <= 3% | 2.995% | ss_cold |
| cosim_shift, codes 0 and 31 written over the serial port through d_cosim | >= 4.5 dB | 5.719 dB (5.080 less -0.639 dB) | tt only |
| logic_bench, the controller's testbench with the model | 0 failures | 0 of 131 checks | RTL, Icarus |
| logic_reset, output bits unknown after reset | 0 | 0 | RTL, Icarus |
| flow_setup, routed controller, slow and fast, 5% derate | >= 0 ns | 39.87 ns | routed, OpenROAD |
| flow_hold, the same | >= 0 ns | 0.174 ns | routed, OpenROAD |
| flow_route, violations left by the router | 0 | 0 | routed, OpenROAD |

The drawn blocks alone, each in its own configuration in the same run:

| configuration | row | limit | worst figure | where |
|---|---|---|---|---|
| agolf_opamp | pm_loop, the op-amp in a lossless integrator of the filter at codes 0 and 31, biased by agolf_bias | >= 60 deg | 63.5 deg | ss_cold (IBIAS 6.27 uA) |
| agolf_opamp | pm_cm_loop, its output CM loop in the same integrator (own row) | >= 55 deg | 66.3 deg | ss_cold |
| agolf_capbank | switch_rc, largest branch Ron x C over the nominal RC product | <= 1% | 0.554% | ss_cold |
| agolf_capbank | code_step, each of the 31 steps | 0..3% | 1.48..2.94% | every corner |
| agolf_capbank | range_low, C(0) over Cnom | <= 0.72 | 0.7161 | tt |
| agolf_capbank | range_high, C(31) over Cnom | >= 1.35 | 1.3568 | tt |
| agolf_bias | bias_startup, four cases at -40 and 85 C | <= 20 us | 0.066 us | ss, -40 C, from the held zero-current state |
| agolf_tgate | tgate_rolloff, the output test path at 1 MHz against 100 kHz (own row) | <= 0.3% | 0.170% | ss_cold |

Each drawn cell is DRC clean and LVS matched: agolf_opamp 28,961 um2,
agolf_capbank 20,184 um2, agolf_bias 1,805 um2 and agolf_tgate 69 um2.

The model rows are **model** figures, with the model's parameters from block
runs of the extracted op-amp, the extracted capacitor bank and the resistors
at the same corner. The transistors' figure in model_agreement is the same
run's two-tone on the filter with every leaf extracted. At ss_cold, which the
row does not name, the model reads 22.45 dBV against 18.93 dBV (3.5 dB). The
logic rows are from the RTL and the routed controller. The flow's own
`make lvs` fails as installed on this machine and is not run.

Each stb figure is the worst over codes 0 and 31, in normal mode and in test
mode with ATB_SEL 0..3. Each op-amp has two common-mode loops, the output
loop broken at CMS-CMI and the first stage's own loop broken at LCS-LCG, and
both count under its pm_cmfb row. The noise row covers codes 0, 14 and 31.
The startup cases are a 10 us ramp, a 1 us ramp, a dip to 0.8 V, outputs
forced to VDD and a start from the bias's held zero-current state. Each
judges the core current (V(nr) over a copy of the bias resistor), each
op-amp's LCS and CMC, the supply current and both output common modes.

The layouts of the op-amp and of the capacitor bank:

![agolf_opamp](doc/layout_opamp.png)

![agolf_capbank](doc/layout_capbank.png)

Planted faults, each a patch in tests/faults/ that signoff applies to a copy,
all caught in the same run. On the filter: A1's bias pin left open (fails
startup, 1000 us), a capacitor-bank branch one unit short in the layout
script and the schematic (the model's step reaches 5.16% and fails
model_code_step) and ATB_EN decoded without TEST_EN (fails logic_bench, 9
failures). On the op-amp alone: the output CM loop's lead capacitors removed
from layout and schematic (pm_cm_loop 13.3 deg) and a missing via on LCS
(fails LVS). On the bank alone: a unit's via missing (fails LVS) and the
largest switch drawn at a quarter of its width (switch_rc 1.89%). On the bias
alone: the start-up kick device removed (fails bias_startup at -40 C). The
whole `.ci/run` took 23 min 46 s on 8 cores.

## Commands

    make demo     # the filter at typical: the tester's code search, then cut-off, gain and rejection
    make example  # the integrator's deck at typical in plain ngspice (Using the IP above)
    make test     # what CI runs: the layout, the d_cosim library, pytest, the open items, then signoff run on every configuration

`make BENCH CORNER=ss_hot` runs one bench of the filter at one corner, and
`make capbank`, `make bias` and `make tgate` a block alone at its rows'
corners. `make blocks` runs every block bench at the four corners, and
`make crossings` the corners' crossings; their figures are in
doc/datasheet.md and doc/crossings.md.
`make logic`, `make flow` and `make cosim` run the controller's benches,
`make model CORNER=C` the model's. `make plots` redraws doc/response_tt.png,
doc/noise_tt.png and doc/twotone_tt.png, `make model-plot`
doc/model_vs_transistors.png and `make layout-plot` doc/layout_opamp.png and
doc/layout_capbank.png.

## What the project needs

- ngspice with OSDI and XSPICE (d_cosim and its vlnggen script), Magic and
  KLayout, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Icarus Verilog, Verilator, Yosys (with read_slang) and OpenROAD, with the
  OpenROAD flow scripts under `$FLOW_HOME`.
- Python 3 with numpy, scipy, pytest and matplotlib (`.ci/run` installs them).
- `signoff`, the sign-off tool, which this project uses and does not contain.
  It judges every row of the specification (signoff/agolf.limits.toml, a
  locked copy) on the project's benches. Only a last line `SIGNOFF PASS` is
  signed off. signoff/pending lists what is not met yet, and `make test`
  prints it on every run. A `SIGNOFF FAIL` fails CI.

## Files

- spice/: the cells. examples/: the integrator's deck. layout/: the Magic script of each leaf cell, their
  shared drawing primitives (draw.tcl) and the step that adds the rppd's
  EXTBlock layer. rtl/: the controller, its d_cosim
  wrapper and the model. tb/: the controller's testbench and reset test.
  flow/: the controller's OpenROAD script, configuration and SDC. benches/: the ngspice decks, with their
  post steps, the tune command and the crossings configuration. meas/: the measurement code. tests/: its tests, with
  cases in tests/cases/.
- signoff/: the configurations (the filter and each drawn block alone), the
  locked limits and the open items.
  tests/faults/: the planted faults.
- doc/: datasheet, design notes (sizing, and each design failure with its
  run, cause and fix), the review table (doc/design_review.rst), the
  crossings, and the plots with their scripts.
