# AGOLF

AGOLF is an analog IP for a zero-IF receiver on IHP SG13G2: a tunable active-RC
channel-select filter. It is a fully differential Tow-Thomas biquad, a
second-order Butterworth low-pass with a 1.00 MHz cut-off and +6 dB of gain, on
the kit's 1.2 V devices (1.14..1.32 V, -40..85 C). Switched binary cap_cmim
matrices set both integrating capacitors from a 5-bit code. A test mode lets a
tester set that code: it puts a tone on the input and reads the output, or
either op-amp's common-mode nodes, on an analog test bus. A SystemVerilog test
controller and a behavioural model go with it. They are not built yet
(signoff/pending).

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
| agolf_opamp | two-stage Miller op-amp (PMOS pair, NMOS second stage, RC nulling), its own CMFB with an error amp; the output CM loop splits at CMS/CMI and the first stage's CM loop at LCS/LCG; drawn in layout/ |
| agolf_bias | beta multiplier on rppd with a re-arming start-up, two 10 uA sinks |
| agolf_capbank | 11.46 pF fixed plus 31 x 0.3235 pF in binary branches, an NMOS switch at the virtual-ground side of each branch, conducting when its bit is 1 |
| agolf_tgate | CMOS transmission gate with its own enable inverter |
| agolf_biquad | the two integrators: 2 op-amps, 4 capbanks, rppd Rin, RQ, R2, R3, the loop-break probes |
| agolf_atbmux | the analog test bus |
| agolf_top | the IP: bias, biquad, test switches, test bus |

Pins, tuning procedure and block figures: [doc/datasheet.md](doc/datasheet.md).

## Results

Every figure below comes from one run of `signoff run signoff/agolf.toml`
(`make test` on a clean clone, 2026-12-22). The op-amp is drawn
(layout/agolf_opamp.tcl, built by `make layout`), so every figure is
simulated with both op-amps as its **extracted** netlist; the bias, the
capacitor banks, the switches and the test bus are **schematic** with
estimated wire loads. signoff's table calls such a run "schematic", because
not every cell is drawn. Each figure is the worst over the four corners of
the specification (tt; ss at 1.14 V and 85 C; ss at 1.14 V and -40 C; ff at
1.32 V and -40 C), unless the row names one corner.

| row | limit | worst figure | where |
|---|---|---|---|
| cutoff, -3 dB after tuning | 0.97..1.03 MHz | 0.99705 MHz (all corners 0.9971..0.9987) | tt |
| gain at 100 kHz, tuned | 5.5..6.5 dB | 5.913 dB | ff_cold |
| iip3, two tones of -26 dBV | >= 0 dBV | 16.53 dBV | ss_hot |
| noise at 200 kHz, input-referred | <= 40 nV/rtHz | 34.79 nV/rtHz | ss_hot, code 31 |
| rejection at 10 MHz | >= 34 dB | 38.76 dB | ss_cold |
| pm_int1 (A1's loop) | >= 60 deg | 73.5 deg | ss_cold |
| pm_int2 (A2's loop) | >= 60 deg | 63.5 deg | ss_cold, code 31, ATB_SEL 2 |
| pm_cmfb1 (A1's two CM loops) | >= 55 deg | 74.0 deg | ff_cold |
| pm_cmfb2 (A2's two CM loops) | >= 55 deg | 64.8 deg | ff_cold, code 0, output on the bus |
| startup, five cases at -40 and 85 C | <= 20 us | 0.98 us | ss, -40 C, from the held zero-current state |
| idd | <= 2.0 mA | 1.467 mA | tt only |
| function_typical, the whole IP from power-up, -26 dBV at 200 kHz beside a -20 dBV blocker at 10 MHz | 5.5..6.5 dB | 5.935 dB | tt |
| function, the same at every corner | 5.5..6.5 dB | 5.919 dB | ff_cold |
| function_mismatch, 20 mismatch samples (own row) | 5.5..6.5 dB | 5.911 dB (5.911..5.979) | tt |
| cutoff_mismatch, the tester's search in each of 20 samples (own row) | 0.97..1.03 MHz | 0.99224 MHz (0.9922..0.9985) | tt |
| offset_sigma (stretch) | <= 8 mV | 1.39 mV, sigma of 20 samples | tt |
| iip3_oob (stretch), model_agreement | | not built: the model | signoff/pending |
| cosim_shift, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built: the controller | signoff/pending |

Each stb figure is the worst over codes 0 and 31, in normal mode and in test
mode with ATB_SEL 0..3. Each op-amp has two common-mode loops, the output
loop broken at CMS-CMI and the first stage's own loop broken at LCS-LCG, and
both count under its pm_cmfb row. The noise row covers codes 0, 14 and 31.
The startup cases are a 10 us ramp, a 1 us ramp, a dip to 0.8 V, outputs
forced to VDD and a start from the bias's held zero-current state. Each
judges the core current, each op-amp's bias current, the supply current and
both output common modes.

The drawn op-amp alone is judged by `signoff run signoff/agolf_opamp.toml`
(same run): DRC clean, LVS matched, 28,961 um2, and pm_loop (the op-amp in a
lossless integrator of the filter at codes 0 and 31) at least 68.5 deg at
ss_cold against 60 deg. Its layout:

![agolf_opamp](doc/layout_opamp.png)

Planted faults, each a patch in tests/faults/ that signoff applies to a copy:
the start-up kick device removed and A1's bias pin left open (both fail
startup), the output CM loop's lead capacitors removed from layout and
schematic (fails pm_cmfb2), and a missing via on LCS in the layout script
(fails LVS).

## Commands

    make demo     # the filter at typical: the tester's code search, then cut-off, gain and rejection
    make test     # what CI runs: the layout, pytest, the open items, then signoff run on both configurations

`make BENCH CORNER=ss_hot` runs one bench at one corner. `make blocks` runs
every block bench at the four corners, and `make crossings` the corners'
crossings; their figures are in doc/datasheet.md and doc/crossings.md.
`make plots` redraws doc/response_tt.png and `make layout-plot`
doc/layout_opamp.png.

## What the project needs

- ngspice with OSDI, Magic and KLayout, and the IHP SG13G2 kit under
  `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy, scipy, pytest and matplotlib (`.ci/run` installs them).
- `signoff`, the sign-off tool, which this project uses and does not contain.
  It judges every row of the specification (signoff/agolf.limits.toml, a
  locked copy) on the project's benches. Only a last line `SIGNOFF PASS` is
  signed off. Until the controller and the model exist, the last line for
  signoff/agolf.toml is `SIGNOFF OPEN`: what fails is all on
  signoff/pending. signoff/agolf_opamp.toml, the drawn op-amp alone, ends in
  `SIGNOFF PASS`. `make test` prints that list on every run, and a
  `SIGNOFF FAIL` fails it.

## Files

- spice/: the cells. layout/: the Magic script of the op-amp and the step
  that adds the rppd's EXTBlock layer. benches/: the ngspice decks, with their
  post steps, the tune command and the crossings configuration. meas/: the measurement code. tests/: its tests, with
  cases in tests/cases/.
- signoff/: the two configurations, their locked limits and the open items.
  tests/faults/: the planted faults.
- doc/: datasheet, design notes (sizing, and each design failure with its
  run, cause and fix), the review table (doc/design_review.rst), the
  crossings, and the plots with their scripts.
