# AGOLF datasheet

AGOLF is the channel-select filter of a zero-IF receiver. It is a fully
differential Tow-Thomas biquad, a second-order Butterworth low-pass with
+6 dB of gain, tuned to 1.00 MHz by a 5-bit code that switches binary
cap_cmim banks in both integrators. It runs on the IHP SG13G2 1.2 V devices
from 1.14 to 1.32 V and -40 to 85 C. A test mode lets the production tester
put a tone on the input and read the output, or either op-amp's common-mode
nodes, on an analog test bus.

Every leaf cell is drawn (layout/, built by `make layout`): the op-amp, the
capacitor bank, the bias and the test switch. Every figure here comes from
their extracted netlists, with the parents (biquad, test bus, top) schematic
with their rppd resistors and estimated wire loads. The rows of the
specification are judged by `signoff run signoff/agolf.toml` (`make test`),
and the README gives their worst figures. The block figures come from
`make blocks` (run of 2026-12-23, commit 4913910), which runs the op-amp's
and the test bus's benches of signoff/agolf.toml and the benches capbank,
bias and tgate of the blocks' own configurations at each corner. That run,
the curves and the tester deck's figures (commit ec76f21) predate the
op-amp whose currents follow the bias; the op-amp's own table, the
performance rows, the tuning, the pair and the model are from the clean-clone
`make test` of commit a9374fd, which has it:

| corner | process | VDD | temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_hot | ss | 1.14 V | 85 C | wcs |
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |

Every bench drives the IP from a 100 ohm differential source (50 ohm a side)
at 0.30 V common mode and loads each output with the next stage, 10 kohm of
rppd into a virtual ground at VCM and 1 pF. Each gain in this datasheet is
from the source's open-circuit voltage to OUTP-OUTN, so it includes the
0.09 dB that the 50 ohm loses against the 5 kohm input resistor a side.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V |
| INP, INN | in | differential input at 0.30 V common mode, 5 kohm (Rin) a side to A1's virtual ground; driven in the benches from 50 ohm a side (100 ohm differential) |
| OUTP, OUTN | out | differential output at 0.30 V common mode; loaded in the benches by the next stage, 10 kohm of rppd to a virtual ground at VCM and 1 pF a side |
| VCM | in | 0.30 V reference for both common-mode loops, and INN's level in test mode |
| D0..D4 | in | tuning code at VDD levels with D0 the LSB, C from 11.40 pF at code 0 to 21.59 pF at code 31 at typical, 0.329 pF a code on average (a larger code gives a lower cut-off) |
| TEST_EN | in | 1 connects TONE to INP and VCM to INN through a tgate each; INP and INN stay connected to the stage that drives them (Tuning) |
| TONE | in | the tester's tone, on a pad (2 pF), from a 50 ohm source in the benches |
| ATB_EN0..2 | in | one-hot test-bus select, all 0 in normal use (table below) |
| ATBP, ATBN | out | the analog test bus, on pads, read by the tester into 10 pF and 1 Mohm a side |

| ATB_SEL | enable | ATBP | ATBN |
|---|---|---|---|
| 0 | none | open | open |
| 1 | ATB_EN0 | OUTP through 0.5 kohm | OUTN through 0.5 kohm |
| 2 | ATB_EN1 | A1's CMS through 234 kohm | A1's CMC through 1.14 Mohm |
| 3 | ATB_EN2 | A2's CMS through 234 kohm | A2's CMC through 1.14 Mohm |

The test controller (rtl/agolf_ctrl.sv) is a small digital block beside the
IP. It drives D0..D4, TEST_EN and ATB_EN0..2 from a three-wire write port:

| pin | direction | function |
|---|---|---|
| RSTN | in | asynchronous reset, active low: CODE = 14, TEST_EN = 0, bus open |
| SCLK | in | serial clock, SDI is sampled on its rising edge |
| SDI | in | serial data, MSB first |
| SEN | in | frame enable, high for the whole frame; the word is written at its falling edge |
| D0..D4, TEST_EN, ATB_EN0..2 | out | to the IP's pins of the same names |

## Serial port

A frame is exactly 8 bits, sent MSB first while SEN is high (9 bits for the
I/Q pair's controller, in its own section below). The word is
written at SEN's falling edge. A frame of any other length (0, 1, 7, 9, 16 or
24 bits) writes nothing and leaves the last word in place. The next frame
starts afresh, so no recovery sequence is needed.

SEN alone frames a word, so a SEN glitch splits a frame in two, and each part
counts as a frame of its own length. An 8-bit frame cut after bit 4 writes
nothing, but a 9-bit frame cut by a glitch after bit 8 writes its first 8
bits, as on any SEN-framed port. The controller counts SCLK edges while SEN
is high and writes at SEN's fall only after exactly 8 (rtl/agolf_ctrl.sv).

| bit | 7 | 6..5 | 4..0 |
|---|---|---|---|
| field | TEST_EN | ATB_SEL | CODE |
| reset | 0 | 0 | 14 |

| ATB_SEL | with TEST_EN = 1 | with TEST_EN = 0 |
|---|---|---|
| 0 | bus open | bus open |
| 1 | OUTP, OUTN on ATBP, ATBN (ATB_EN0) | bus open |
| 2 | A1's CMS, CMC (ATB_EN1) | bus open |
| 3 | A2's CMS, CMC (ATB_EN2) | bus open |

The controller is timed for a tester with SCLK up to 10 MHz. SDI changes at
SCLK's falling edge. SEN rises at least half an SCLK period before the first
rising edge and falls at least half a period after the last, and RSTN is
released with SCLK and SEN idle. The port keeps no clock running, so it adds
nothing to the filter's spectrum outside a frame.

## Netlist and simulation

The netlist of agolf_top is the four drawn leaf cells as extracted from their
layouts, then the three schematic parents. A deck includes them in this
order, and no file includes another:

| order | files | what they are |
|---|---|---|
| 1 | build/extracted/agolf_opamp.spice, agolf_bias.spice, agolf_capbank.spice, agolf_tgate.spice | the leaves, written by `make netlist` with `signoff extract signoff/agolf.toml`, the netlists that every row of the filter simulates |
| 2 | spice/agolf_atbmux.spice | the test bus |
| 3 | spice/agolf_biquad.spice | the two integrators |
| 4 | spice/agolf_top.spice | the IP |

Ahead of the netlist the deck loads the kit:

- cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib from
  `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`, sections mos_tt, res_typ
  and cap_typ (mos_ss, res_wcs and cap_wcs at ss_hot and ss_cold, mos_ff,
  res_bcs and cap_bcs at ff_cold).
- The OSDI models psp103, psp103_nqs, r3_cmc and mosvar from
  `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi`. The deck loads them itself,
  because the kit's own .spiceinit builds these paths from `$PDK`, which can
  name another kit.
- `set num_threads=1` and `.option method=gear reltol=1e-4`, as in every
  bench.

Extraction renumbers the devices of a leaf. Only its ports and the nets
labelled on metal in its top cell keep their names.

agolf_biquad holds 16 ideal loop-break sources until it is drawn. At each of
its eight loop breaks (both inputs of each op-amp, CMS to CMI and LCS to LCG
of each op-amp) a 0 V source lies in series and a 0 A source feeds the
amplifier's side, both dc 0 and ac 0 (Vpd1n, Vpd1p, Vpd2n, Vpd2p, Vpc1,
Vpc2, Vpl1, Vpl2 and the matching I sources). They are wires in every
analysis, and only the stb bench gives them an AC value to open a loop. An
integrator's netlist keeps them as they are, because each 0 V source is the
only connection between its two nets.

examples/agolf_top_tt.sp is such a deck for plain ngspice. It holds agolf_top
at typical with the benches' source and loads (TONE from 50 ohm with its 2 pF
pad, ATBP and ATBN into 10 pF and 1 Mohm), code 14 and TEST_EN = 0, and
prints the response and the supply current. ngspice expands `$PDK_ROOT` in
the deck's paths, and the deck's includes are relative to the deck, so it
runs from any folder with PDK_ROOT exported. With an ngspice that does not
expand it, the kit's absolute path goes in place of `$PDK_ROOT`. It runs in
about 12 s:

    make example    # make netlist, then ngspice on the deck in build/example/

Its figures against the tune bench at tt, which chose code 14 there
(extracted leaves, schematic parents):

| figure | example deck | tune at tt | idd at tt |
|---|---|---|---|
| gain at 100 kHz | 5.93329 dB | 5.9333 dB | |
| -3 dB cut-off | 0.994174 MHz | 0.99412 MHz | |
| rejection at 10 MHz | 39.949 dB | 39.949 dB | |
| supply current | 1.40285 mA | | 1.403 mA |

The deck's figures come from `make example`, and the tune and idd figures
from the signoff run, both in `make test` on a clean clone (2026-12-23,
commit a9374fd). Bench response read the deck's figures at code 14 to the
digit before RQ, R2 and R3 were widened (`signoff sim` at tt, 2026-12-23,
commit ec76f21), because it measures the cut-off as the deck does. The tune
bench interpolates its cut-off in log frequency on the same 100 points a
decade, where ngspice's `meas` interpolates linearly, which leaves
0.007% between them. The deck's current is from its operating point and the
idd row's from a transient.

## Tuning

The tester tunes each part once. The tune bench runs the same procedure, and
`make demo` runs it at typical.

1. Power up with RSTN low, then release it (conditions below). The filter
   runs at code 14 in normal mode.
2. Write the frame 0xA0 + code (TEST_EN = 1, ATB_SEL = 1) with code 16, the
   first trial of the search. TONE then reaches INP, INN rests at VCM, and
   OUTP/OUTN reach ATBP/ATBN.
3. Drive TONE at 100 kHz and then at 1 MHz, and read the differential
   amplitude on ATBP/ATBN after each has settled. The ratio
   |ATB(1 MHz)| / |ATB(100 kHz)| in dB is the figure for that code.
4. Search the code by successive approximation, MSB first. Each trial sets
   one more bit, writes 0xA0 + code and measures the ratio, and keeps the bit
   while the ratio is still above -3.01 dB (a larger code gives more
   capacitance and a lower ratio). After five trials, the code found and its
   two neighbours are compared, and the one whose ratio is nearest -3.01 dB is
   kept. A code is measured once, and at most one of the three compared
   codes is not already a trial, so the search measures 5 or 6 codes. The tune bench prints the
   count as codes_measured (5 or 6 at the four corners, in the table of
   chosen codes below), and tests/test_meas_search.py finds 5 or 6 over the
   whole range.
5. Check the chosen code (end cases below), then write it alone (frame
   0x00 + code: TEST_EN = 0, ATB_SEL = 0), which opens the bus and both input
   tgates.

A tester that wants to check the common-mode loops writes 0xC0 + code (A1)
or 0xE0 + code (A2) and reads CMS and CMC on the bus through the dividers in
the test-bus table. The last frame must always be 0x00 + code.

### Tester conditions

| condition | value | from |
|---|---|---|
| TONE | 0.30 V DC (VCM), 50 mV peak, from 50 ohm into the 2 pF pad | tune holds TONE at VCM and measures small-signal; make tester reads the ratio at 50 mV peak within 0.004 dB of it |
| stage driving INP and INN | held at VCM with no signal, 50 ohm a side, or high impedance | the tune bench keeps the benches' source with its signal off (below) |
| bus load | at most 10 pF and at least 1 Mohm a side | every bench; tgate_rolloff 0.170% at worst |
| bus level at 100 kHz, code 14 | 14.02 mV peak for 50 mV at TONE (-11.01 dB small-signal), +5.52 dB from TONE with the driving stage at high impedance | make tester; tune prints tone_atb_db |
| RSTN | low until VDD is within 1.14 to 1.32 V, released at least 1 us later with SCLK and SEN idle | bench main (rows function and function_typical): 2 us ramp, release at 3 us |
| first read after power-up | at least 20 us after VDD is in range | startup: 1.54 us at worst (tt, 85 C, `make test` of a9374fd), against the specification's 20 us |
| temperature of the tune | 27 C | the drift below is for a trim at 27 C; a hot or cold insertion leaves the whole drift at the other end |
| settling after each frame | 5 us before the read window | make tester: 0.55 us to 0.1% from code 14 to 15 |
| settling after each tone change | 5 us before the read window | make tester: 1.45 us to 0.1% after the 1 MHz tone starts |
| read window | whole periods of both tones, rectangular, at least 1 ms | the filter's own noise, below |
| accuracy of each read | 0.1% (0.009 dB), so 0.02 dB on the ratio | a tenth of the 0.19 dB between codes 13 and 14 at tt |

The tester's figures come from `make tester` (examples/agolf_top_tester_tt.sp
at tt, code 14, with extracted leaves, 2026-12-23, commit ec76f21, with the
op-amp before its revision), and the startup and tgate_rolloff figures from
`make test` on a clean clone (2026-12-23, commit a9374fd). The tune figures
(tone_atb_db -11.009 dB, the ratios of codes 13 and 14) are from the tune
bench at tt (`signoff sim`, 2026-12-23, commit ec76f21, the previous
op-amp), which chose code 14, as the tune bench of a9374fd does.

In test mode TONE reaches INP through a tgate (252 ohm at 0.30 V at tt, bench
tgate in `make blocks`) and VCM holds INN through another, while the stage that drives INP
and INN in normal use stays connected to them. That stage must therefore
hold both inputs at VCM with no signal of its own in test mode, or go to
high impedance. A DC level away from VCM drives current through the tgates,
and its signal or noise adds to the read. The tune bench assumes the first
case: it keeps the benches' source with its signal off, 50 ohm a side at
VCM. The tone at INP is then divided by that 50 ohm against TONE's 50 ohm
and the tgate, and INP carries -17.02 dB of TONE at tt. With the driving
stage at high impedance INP carries -0.49 dB, the bus level rises by
16.5 dB, and the ratio moves by 0.0001 dB (make tester). The ratio cancels a
flat loss only, so the driving stage's output impedance must be the same at
100 kHz and 1 MHz. A 50 ohm output that changes by 0.1% between the two
moves the ratio by about 0.0075 dB, because 86% of that change reaches INP.

Settling follows the filter's poles, so it scales with 1/fc. The 1.45 us
after a tone change measured at 0.99 MHz becomes about 2.0 us at 0.737 MHz
(code 31 at tt, bench response), which lies below every cut-off that the
searches at the four corners visit, and 5 us leaves margin over both.

Adjacent codes differ by 0.19 dB in the ratio at tt (code 13 reads
-2.8911 dB, code 14 -3.0850 dB), and 1% of fc moves the ratio of a
Butterworth by 0.087 dB at 1 MHz, so one code is 2.2% of fc there. A read
error in the ratio can pick the neighbour when the two codes lie near the
midpoint, and then adds its own size to the half step (1.1%). We hold it to
about a tenth of the step, 0.02 dB on the ratio (0.23% of fc), so each
amplitude must be right within 0.1%. The filter's
own noise, 34.79 nV/rtHz input-referred at worst (row noise), is about
3.5 uV rms in the 10 kHz bin of a 100 us window. With the benches' driving
stage 50 mV at TONE puts 7.07 mV peak on INP, so that noise is about
0.07% of the read, and a 1 ms window brings it to 0.02%.

End cases of the search:

- Inside the code range the nearest code lies within half a step of
  -3.01 dB, where the step is the larger difference between the chosen
  code's ratio and its neighbours' ratios (the search has measured them
  all). That code is kept.
- A search that ends at code 0 with a ratio below -3.01 dB, or at code 31
  with a ratio above it, has run out of range (fc stays below 1 MHz with the
  least capacitance, or above it with the most). The code is kept if its
  ratio lies within half a step of -3.01 dB, and the part fails tuning
  otherwise. The four corners chose codes 5 to 26, and 20 mismatch samples
  at tt code 14 (`make test`, a9374fd), so an end code points at a
  part far outside them.
- Anywhere else, a chosen ratio more than half a step from -3.01 dB, and
  above all one with no code within a step of it, cannot come from correct
  reads. The tone, the settling, the driving stage or the bus is then wrong.
  The search is repeated once, and the part fails tuning if the result
  repeats.

Codes chosen by the tune bench in the run of `make test` on a clean clone
(2026-12-23, commit a9374fd, every leaf extracted), with the main path
measured at that code in normal mode:

| corner | code | codes measured | fc | gain at 100 kHz | rejection at 10 MHz |
|---|---|---|---|---|---|
| tt | 14 | 5 | 0.99412 MHz | 5.933 dB | 39.95 dB |
| ss_hot | 5 | 5 | 1.00074 MHz | 5.947 dB | 39.87 dB |
| ss_cold | 6 | 5 | 0.99878 MHz | 5.946 dB | 39.81 dB |
| ff_cold | 26 | 5 | 0.99352 MHz | 5.915 dB | 39.97 dB |

Over 20 mismatch samples at tt, each tuned by its own search, every sample
chose code 14, and fc lay between 0.99251 and 0.99554 MHz (same run). With
RQ, R2 and R3 2 um wide (run of aa93201) 4 samples chose code 13 and fc
reached 1.0110 MHz.

The test path's own roll-off at 1 MHz is 0.07 to 0.17% (bench tgate, `make
blocks`, 2026-12-23, commit 4913910), inside the 0.3% share of the cut-off
budget. The rppd drift over temperature after a trim at 27 C (about 1.1%
either way over -40 to 85 C, estimated) is not a row and is not simulated.
With the half step the search can leave (1.1% at tt, about 1.5% at the low
codes, where the bank's step is 2.94%), a trim at 27 C keeps the cut-off
inside 3% by this estimate. A trim at -40 or 85 C would leave the whole
drift, about twice as much, at the other end, and with the half step could
pass 3%.


## Performance

Every row of the specification, with its worst figure over the corners it
names, from one run of `signoff run signoff/agolf.toml` (`make test` on a
clean clone, 2026-12-23, commit a9374fd). "Extracted" means the filter on
transistors with every leaf cell (op-amp, capacitor bank, bias, test switch)
as its extracted netlist and the parents schematic. "Model" means
rtl/agolf_model.sv with its parameters from block runs at that corner. The
logic rows are from the RTL in Icarus and from the routed controller. The
gain, function and cosim figures are for the benches' 50 ohm a side and the
next stage's 10 kohm and 1 pF a side, as stated at the top.

| row | limit | worst | corner | from |
|---|---|---|---|---|
| cutoff, -3 dB after tuning | 0.97..1.03 MHz | 0.99352 MHz | ff_cold | extracted |
| gain at 100 kHz | 5.5..6.5 dB | 5.915 dB | ff_cold | extracted |
| iip3, in band | >= 0 dBV | 14.57 dBV | ss_hot | extracted |
| noise at 200 kHz, input-referred | <= 40 nV/rtHz | 34.62 nV/rtHz | ss_hot, code 31 | extracted, .noise |
| rejection at 10 MHz | >= 34 dB | 39.81 dB | ss_cold | extracted |
| pm_int1 | >= 60 deg | 69.3 deg | ff_cold | extracted |
| pm_int2 | >= 60 deg | 63.9 deg | ff_cold | extracted |
| pm_cmfb1 | >= 55 deg | 77.7 deg | ff_cold | extracted |
| pm_cmfb2 | >= 55 deg | 69.9 deg | ff_cold | extracted |
| startup, at -40 and 85 C | <= 20 us | 1.54 us | tt, 85 C | extracted |
| idd | <= 2.0 mA | 1.403 mA | tt | extracted |
| function_typical | 5.5..6.5 dB | 5.942 dB | tt | extracted, controller through d_cosim |
| function | 5.5..6.5 dB | 5.922 dB | ff_cold | extracted, controller through d_cosim |
| iip3_oob (stretch) | >= 20 dBV | 22.30 dBV | ss_cold, code 14 | model |
| offset_sigma (stretch) | <= 8 mV | 1.39 mV | tt, 20 samples | extracted |
| model_agreement | <= 3 dB | 4.05 dB, missed (signoff/pending) | ff_cold | model against extracted |
| cosim_shift | >= 4.5 dB | 5.72 dB | tt | extracted, controller through d_cosim |
| logic_bench | 0 failures | 0 in 332 checks | | RTL |
| logic_reset | 0 unknown bits | 0 | | RTL |
| flow_setup | >= 0 ns | 39.87 ns (pair's controller 39.88 ns) | slow and fast, 5% derate | routed |
| flow_hold | >= 0 ns | 0.174 ns (pair's controller 0.177 ns) | slow and fast, 5% derate | routed |
| flow_route | 0 violations | 0 in each variant | | routed |

The project adds its own rows in the same run:

| row | limit | worst | corner | from |
|---|---|---|---|---|
| function_mismatch, 20 samples | 5.5..6.5 dB | 5.910 dB | tt | extracted, controller through d_cosim |
| cutoff_mismatch, 20 samples, each tuned by its own search | 0.97..1.03 MHz | 0.99251 MHz | tt | extracted |
| model_code_step, each of the model's 31 cut-off steps | 0..3% | 2.985% (all 1.480..2.985%) | ss_hot | model |
| model_agreement_all | <= 3 dB | 4.05 dB, missed (signoff/pending) | ff_cold, every corner | model against extracted |
| iip3_oob_spice (stretch), tones at 10 and 20.2 MHz | >= 20 dBV | 20.27 dBV | ss_cold only, code 6 | extracted |
| model_oob_agreement | <= 3 dB | 0.40 dB | ss_cold only, code 6 | model against extracted |
| iq_gain_mismatch, the I/Q pair, 20 samples | <= 0.1 dB | 0.050 dB | tt, code 14 | extracted |
| iq_phase_mismatch, the same | <= 1.0 deg | 0.300 deg | tt, code 14 | extracted |
| iq_fc_mismatch, the same | <= 0.5% | 0.202% | tt, code 14 | extracted |
| iq_function, the pair with its controller | 5.5..6.5 dB | 5.942 dB, both channels | tt | extracted, controller through d_cosim |

Both out-of-band stretch rows meet +20 dBV at ss_cold since the op-amp's
currents follow the bias (22.30 dBV on the model, 20.27 dBV on the
transistors). In band the model reads 4.05 dB above the transistors at
ff_cold, so model_agreement and model_agreement_all stand on
signoff/pending (doc/design-notes.md, The op-amp revision).
The blocks alone are judged in their own configurations in the same
`make test`:

| block | row | limit | worst | corner |
|---|---|---|---|---|
| op-amp | pm_loop | >= 60 deg | 62.6 deg | ff_cold |
| op-amp | pm_cm_loop (own row) | >= 55 deg | 72.3 deg | ff_cold |
| capacitor bank | switch_rc | <= 1% | 0.554% | ss_cold |
| capacitor bank | code_step | 0..3% | 2.938% | ss_hot |
| capacitor bank | range_low | <= 0.72 | 0.7161 | tt |
| capacitor bank | range_high | >= 1.35 | 1.3568 | tt |
| bias | bias_startup | <= 20 us | 0.066 us | ss, -40 C |
| test switch | tgate_rolloff (own row) | <= 0.3% | 0.170% | ss_cold |

The model against the transistors, in-band IIP3 at code 14 and out of band
at ss_cold, is in the section on the behavioural model below. We use the
model for records out of band and for the code sweep, and the transistors
for every in-band row.

The controller moves the filter as written (bench cosim at tt in the same run, commit a9374fd, extracted). Over
the serial port it writes code 0, code 31, the test mode with the output on
the bus, and normal mode again, while a 1 MHz tone runs. The 1 MHz gain is
5.099 dB at code 0 and -0.621 dB at code 31, and both op-amps' output common
modes stay at 0.2999 V (VCM 0.30 V) in every state.

### Curves

The curves come from runs of 2026-12-23 at commit 4913910, with every leaf
cell extracted (`make plots`, `make layout-plot`). The capacitor bank's
layout plot was drawn by `make layout-plot` at commit cd28d37, and the model
against the transistors by `make model-plot` on the tree of commit aa93201,
both on the same day.

Response at typical for codes 0, 14 and 31 (bench response at tt):

![response](response_tt.png)

Input-referred noise at code 14 (bench response at tt, .noise):

![noise](noise_tt.png)

Output spectrum for two tones of -26 dBV at 300 and 500 kHz (bench iip3 at
tt):

![two tones](twotone_tt.png)

The model against the transistors for the same two tones (bench model at
tt, model and extracted filter):

![model](model_vs_transistors.png)

The drawn op-amp (layout/agolf_opamp.tcl) and capacitor bank
(layout/agolf_capbank.tcl):

![op-amp layout](layout_opamp.png)

![capacitor bank layout](layout_capbank.png)

## Test bus

With ATB_SEL = 1 the output reaches the pads through 0.5 kohm of rppd and a
tgate into the tester's 10 pF and 1 Mohm (bench tgate in `make blocks`,
2026-12-23, commit 4913910, extracted):

| corner | -3 dB bandwidth | roll-off at 1 MHz against 100 kHz |
|---|---|---|
| tt | 21.1 MHz | 0.11% |
| ss_hot | 17.2 MHz | 0.17% |
| ss_cold | 17.0 MHz | 0.17% |
| ff_cold | 25.7 MHz | 0.07% |

With ATB_SEL = 2 or 3 the tester reads an op-amp's CMS and CMC at DC through
the series rppd into its 1 Mohm. The pad voltage is the node's voltage times
the divider below (bench tgate, same run):

| corner | ATBP / CMS | ATBN / CMC | tgate Ron at 0.30 V |
|---|---|---|---|
| tt | 0.810 | 0.466 | 252 ohm |
| ss_hot | 0.793 | 0.440 | 373 ohm |
| ss_cold | 0.797 | 0.445 | 385 ohm |
| ff_cold | 0.827 | 0.495 | 164 ohm |

We keep the series resistance, so that the tester's 10 pF never sits on a
node inside a common-mode loop. The tester's 1 Mohm still draws about
0.24 uA from CMS, and that current flows from the outputs through the two
100 kohm averaging resistors. While CMS is read, the loop holds CMS itself
within 0.9 mV of its open-bus value and the op-amp's output common mode
rises by 11.7 to 13.9 mV. The readout is therefore the loaded CMS, which looks
healthy, and not the outputs. The other op-amp moves by less than 0.04 mV.
The table compares TEST_EN = 1 at code 14 with the bus open and with the
op-amp on the bus (bench blk_atb in the same `make blocks` run, commit 4913910):

| corner | A1 output CM, bus open | A1 output CM, ATB_SEL = 2 | A1 shift | A2 shift, ATB_SEL = 3 | loaded CMS1 | ATBP |
|---|---|---|---|---|---|---|
| tt | 0.2989 V | 0.3117 V | 12.8 mV | 12.8 mV | 0.2997 V | 0.2428 V |
| ss_hot | 0.2981 V | 0.3120 V | 13.9 mV | 13.9 mV | 0.2990 V | 0.2372 V |
| ss_cold | 0.2980 V | 0.3117 V | 13.8 mV | 13.7 mV | 0.2989 V | 0.2381 V |
| ff_cold | 0.2995 V | 0.3112 V | 11.7 mV | 11.7 mV | 0.3002 V | 0.2484 V |

## Supply current

The IP draws 1.403 mA at typical (row idd in `make test` on a clean clone,
2026-12-23, commit a9374fd, a transient from power-up at code 14, limit
2.0 mA) and 1.983 mA at ff, 85 C and 1.14 V (bench idd, `signoff sim` on the
same commit). Each op-amp draws 691 uA at tt in blk_opamp (703 uA at ss_hot,
429 uA at ss_cold, 670 uA at ff_cold, 977 uA at the ff hot crossing), 67 times
the IBIAS that agolf_bias gives it, and the bias block 31 uA at tt and -40 C
and 50 uA at 85 C (bench bias, `make blocks` of commit 4913910).

## I/Q pair (agolf_iq)

A zero-IF receiver uses the filter twice, on I and on Q. Any difference
between the two channels in gain or phase returns as the signal's own image,
so the pair is built as one cell, spice/agolf_iq.spice. It holds two
agolf_top (XI and XQ) with no new leaf. Each channel keeps its own bias
cell, so a fault or a slow start in one never starves the other. The pair is
schematic with estimated wire loads (80 fF on each line shared along the
axis between the channels). Its layout places the two channels mirrored
about that axis, with VCM, TONE, TEST_EN, the code lines and the bus on it.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | shared |
| INIP, ININ, INQP, INQN | in | I's and Q's inputs, as INP and INN of one filter |
| OUTIP, OUTIN, OUTQP, OUTQN | out | I's and Q's outputs, each loaded by its own next stage |
| VCM, TONE, TEST_EN | in | shared by both channels, so in test mode the tone reaches both inputs |
| D0..D4 | in | one code for both channels |
| ATB_EN0..2 | in | I's test-bus select (ATB_SEL 1 to 3 of one filter) |
| ATB_EN3..5 | in | Q's test-bus select |
| ATBP, ATBN | out | the one test bus, shared by both channels' muxes |

The pair's controller is rtl/agolf_ctrl.sv with CHANNELS = 2 (CHANNELS = 1,
the default, is the single filter's controller). Its frame is exactly 9
bits, MSB first, and a frame of any other length (0, 8, 10 or 18 bits)
writes nothing. CH selects whose three enables ATB_SEL drives, so the bus
never carries both channels.

| bit | 8 | 7 | 6..5 | 4..0 |
|---|---|---|---|---|
| field | TEST_EN | CH | ATB_SEL | CODE |
| reset | 0 | 0 | 0 | 14 |

| TEST_EN | CH | ATB_SEL | enables driven |
|---|---|---|---|
| 0 | any | any | none, bus open |
| 1 | 0 | 1, 2, 3 | ATB_EN0, ATB_EN1, ATB_EN2 (I) |
| 1 | 1 | 1, 2, 3 | ATB_EN3, ATB_EN4, ATB_EN5 (Q) |
| 1 | any | 0 | none, bus open |

### Tuning the pair

Both channels take one code. A search on each channel would leave up to one
code step (about 2.2% of fc) between their RC products, while one code
leaves only the random mismatch of the banks and resistors. The tester
therefore runs the search of the Tuning section on I and gives Q the same
code:

1. Search on I with frames 0x120 + code (TEST_EN = 1, CH = 0, ATB_SEL = 1),
   reading the ratio |ATB(1 MHz)| / |ATB(100 kHz)| as for one filter.
2. Write 0x1A0 + the chosen code (CH = 1) and read Q's ratio at the same
   code. Q passes if its ratio lies within 0.1 dB of I's. The row
   iq_fc_mismatch allows 0.5% of fc between the channels (0.043 dB of ratio)
   and the two reads add up to 0.04 dB, while a code line that is open or
   crossed in Q moves the ratio by at least one code step (0.19 dB at tt).
3. Write 0x000 + code, which leaves test mode and opens the bus.

### Matching

The mismatch rows read one AC run of the pair per mismatch sample at code
14, at tt, with the kit's mismatch on every device (rppd, cap_cmim and the
transistors of both channels). Every one of 20 samples must hold. Figures
from bench iq_ac (`make test` on a clean clone, 2026-12-23, commit a9374fd,
extracted leaves):

| row | limit | 20 samples |
|---|---|---|
| iq_gain_mismatch, largest gain difference over 100 kHz to 1 MHz | <= 0.1 dB | 0.0048 to 0.0502 dB |
| iq_phase_mismatch, largest phase difference over 100 kHz to 1 MHz | <= 1.0 deg | 0.030 to 0.300 deg |
| iq_fc_mismatch, fc_Q / fc_I - 1 | <= 0.5% | 0.0065 to 0.202% |

Each sample's worst gain and worst phase difference, taken together, leave
at least 50.7 dB of image rejection (irr_db, 50.7 to 65.3 dB over the
samples). The cut-off sets most of the spread. It follows RQ / (R2 R3), so
these three resistors are 4 um wide, four times the area of the first
sizing, which halved the spread (design notes, The I/Q pair).

The pair from power-up with its controller through d_cosim (row
iq_function, bench iq_function at tt, code 13 written over the port) gives
5.9421 dB at 200 kHz on each channel (same run). The pair draws 2.873 mA at tt
(iq_ac's operating point in the same run), against the single filter's
1.403 mA.

## Blocks

Each drawn cell is DRC clean and LVS matched in its own configuration
(`make test` on a clean clone, 2026-12-23, commit a9374fd):

| cell | area | wiring capacitance extracted | instances in the IP |
|---|---|---|---|
| agolf_opamp | 28,336 um2 | 1,308 fF | 2 |
| agolf_capbank | 20,184 um2 (215 x 94 um) | 624 fF | 4 |
| agolf_bias | 1,805 um2 | 108 fF | 1 |
| agolf_tgate | 69 um2 | 7 fF | 8 |

The leaf cells of one filter take 0.141 mm2, before the biquad's resistors
and the wiring between the blocks are drawn.

### Op-amp (blk_opamp, blk_opamp_cm)

Every current of the op-amp is a ratio of IBIAS. The second-stage loads copy
the IBIAS diode 26:1, and a replica of five driver fingers carries the tail
current under the first-stage loads, so the first stage's output CM sits at
the gate voltage that gives the six driver fingers that density.

In blk_opamp the op-amp is an integrator with A2's loads. It has 10 kohm
input resistors, a 16 pF integrating capacitor (11.5 and 21.5 pF for codes 0
and 31) and a 100 kohm DC path, and it drives R3, the next stage and, in test
mode, the tester. blk_opamp_cm breaks the output CM loop at CMS-CMI, and its
first-stage CM loop is closed at LCS-LCG in both benches. Both take IBIAS
from agolf_bias, as the IP does. Figures of the extracted op-amp: blk_opamp,
opamp_ratio and opamp_loop from `make test` on a clean clone (2026-12-23,
commit a9374fd, signoff/agolf_opamp.toml), blk_opamp_cm from `signoff sim`
on the same commit.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| IBIAS (uA) | 10.06 | 10.32 | 6.27 | 9.58 | |
| second-stage current a side over IBIAS | 26.80 | 26.57 | 26.78 | 27.28 | 23.4..28.6 |
| driver current over IBIAS | 21.41 | 21.01 | 18.95 | 21.74 | |
| DC gain (dB) | 64.8 | 60.7 | 69.2 | 69.2 | >= 60 |
| GBW, loaded (MHz) | 83.5 | 64.8 | 59.6 | 111.6 | 70..140, missed at ss |
| pm_loop, worst of codes 0 and 31 (deg) | 70.0 | 75.1 | 75.5 | 62.6 | >= 60 |
| pm_cm_loop, worst (deg) | 74.1 | 75.7 | 72.4 | 72.3 | >= 55 |
| differential loop PM in blk_opamp, worst case (deg) | 70.1 | 76.4 | 76.6 | 61.4 | |
| output CM loop PM in blk_opamp_cm, worst case (deg) | 70.3 | 71.2 | 68.8 | 69.5 | |
| input noise at 200 kHz, differential (nV/rtHz) | 7.91 | 9.21 | 7.39 | 6.44 | <= 9.31 |
| input noise at 2 kHz (nV/rtHz) | 46.1 | 52.9 | 41.0 | 38.3 | |
| lowest output at the swing edge (V) | 0.151 | 0.152 | 0.151 | 0.151 | |
| gain drop at 0.15 V out (dB) | 1.65 | 3.35 | -1.90 | 0.18 | |
| outputs with CMS at VDD (V) | 0.051 | 0.070 | 0.033 | 0.035 | pulled down |
| tail Vsd with the input CM at 0.38 V (V) | 0.45 | 0.39 | 0.33 | 0.58 | >= 0.15 |
| supply current (uA) | 691 | 703 | 429 | 670 | <= 700 at tt |

The loaded GBW misses 70 MHz at ss_cold and ss_hot. It follows gm1/Cc, and
gm1 follows IBIAS in the weak-inversion pair, so it spreads 1.87:1 between
ss_cold and ff_cold, while pm_loop at ff_cold holds the fast end. The row
stands on signoff/pending. The rows the GBW affects in the filter (cutoff,
gain, rejection, iip3 and the integrator margins) are met at every corner,
and iip3 at ss_hot is 14.57 dBV.

### Bias (bench bias)

Figures from `make blocks` (2026-12-23, commit 4913910). The bench loads each output with the op-amp's own bias diode and runs at
-40 and 85 C at each corner.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IB1 = IB2 at -40 C (uA) | 7.69 | 6.27 | 6.27 | 9.58 |
| IB1 = IB2 at 85 C (uA) | 12.42 | 10.32 | 10.32 | 15.26 |
| supply current at -40 and 85 C (uA) | 31.1, 49.9 | 25.5, 41.6 | 25.5, 41.6 | 38.6, 61.2 |
| settling from the zero-current state at -40 and 85 C (us) | 0.061, 0.065 | 0.066, 0.065 | 0.066, 0.065 | 0.057, 0.057 |

ss_hot and ss_cold differ only in temperature, so at the same temperature
they read the same.

### Capacitor bank (bench capbank)

Figures from `make blocks` (2026-12-23, commit 4913910), on the extracted
bank.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| C at code 0 (pF) | 11.40 | 12.52 | 12.51 | 10.28 |
| C at code 14 (pF) | 16.06 | 17.64 | 17.63 | 14.48 |
| C at code 31 (pF) | 21.59 | 23.73 | 23.72 | 19.46 |
| codes 0 and 31 against Cnom = 15.92 pF | 0.716, 1.357 | 0.786, 1.491 | 0.786, 1.490 | 0.646, 1.223 |
| steps from code to code (%) | 1.48..2.94 | 1.49..2.94 | 1.49..2.94 | 1.48..2.94 |
| largest Ron x C of a branch over 159.2 ns (%) | 0.315 | 0.522 | 0.554 | 0.181 |

The switch bound is 1%, 1.59 ns, at ss_cold. The largest step is the first,
one unit over C(0).

## Crossings

The figures outside the four corners, at the crossings that the
specification's ranges allow, are in doc/crossings.md.

## Behavioural model

rtl/agolf_model.sv is a real-number model of the filter for system
simulation. It solves the biquad's eight differential nodes and each
op-amp's output common mode with its CMFB, and carries the op-amps' odd
cubics and the common-mode terms that matter for IM3. rtl/agolf_model_corners.svh
holds its parameters at the four corners, so an integrator picks a corner
with, for example, `agolf_model #(`AGOLF_MODEL_SS_COLD) filter (...)` after
including the file. `make model-params` regenerates that file from the block
runs of the extracted op-amp, capacitor bank and resistors at each corner.

| port | type | unit | function |
|---|---|---|---|
| vin | input real | V | differential input, OUTP less OUTN of the driving source |
| code | input logic [4:0] | | tuning code, D0 the LSB |
| vout | output real | V | differential output, clamped so that each side (VCM +- vout/2) stays within 0 and VDD |

The model updates itself every STEP (1 ns) on a trapezoidal rule and reads
vin at each update, so vin must be sampled at 1 ns or finer. It needs no
clock. The timescale is 1 ns / 1 ps.

- An X or Z bit on code raises $error once for each unknown value, and the
  model holds its state and output until the code is known. It never runs
  an unknown code as code 0.
- A step whose correction stays above TOLERANCE after ITERATIONS chord
  passes raises one $warning for each run of such steps. The counts are
  kept in nonconverged, nonconverged_bursts and code_errors.
- RIN includes the 50 ohm a side of the benches' source. A system with its
  own source impedance subtracts 50 ohm.

| parameter | unit | what it is | default |
|---|---|---|---|
| STEP | s | state update | 1e-9 |
| ITERATIONS | | chord passes at most a step | 12 |
| TOLERANCE | V | last correction for a converged step | 1e-12 |

The parameters at each corner, from rtl/agolf_model_corners.svh (runs of
2026-12-23, commit 998d671, extracted op-amp and bank). X is an op-amp's
first-stage output, V its output, VG its input, W its CMFB output, all
differential except W and the common modes. Currents are a side.

| parameter | unit | what it is | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| RIN | kohm | input resistor with the source's 50 ohm a side | 5.05 | 5.606 | 5.496 | 4.513 |
| RQ | kohm | Q resistor | 7.071 | 7.86 | 7.703 | 6.309 |
| R2 | kohm | second integrator's input resistor | 10 | 11.12 | 10.89 | 8.92 |
| R3 | kohm | feedback resistor | 10 | 11.12 | 10.89 | 8.92 |
| CFIX | pF | fixed part of C(code) | 11.44 | 12.55 | 12.55 | 10.32 |
| CBIT0 | pF | branch of D0 | 0.3252 | 0.3581 | 0.3579 | 0.2924 |
| CBIT1 | pF | branch of D1 | 0.6583 | 0.724 | 0.7237 | 0.5925 |
| CBIT2 | pF | branch of D2 | 1.316 | 1.448 | 1.447 | 1.185 |
| CBIT3 | pF | branch of D3 | 2.636 | 2.899 | 2.897 | 2.373 |
| CBIT4 | pF | branch of D4 | 5.261 | 5.787 | 5.784 | 4.735 |
| GM1 | mS | input pair transconductance | 1.477 | 1.283 | 1.237 | 1.775 |
| GM3 | A/V^3 | input pair cubic | -0.05699 | -0.03673 | -0.09213 | -0.1023 |
| GV2X | A/V^3 | first stage, VG^2 X term | 0.001531 | 0.0009834 | 0.001719 | 0.00292 |
| GVX2 | A/V^3 | first stage, VG X^2 term | -4.211e-05 | -3.801e-05 | -4.793e-05 | -6.504e-05 |
| G1 | uS | first-stage load | 9.241 | 9.242 | 6.438 | 10.28 |
| G13 | A/V^3 | cubic of the first-stage load | -1.767e-06 | 9.779e-06 | -3.719e-05 | -1.97e-05 |
| C1 | pF | first-stage node | 0.9266 | 0.9473 | 0.8772 | 0.9171 |
| GM2 | mS | second-stage transconductance | 3.116 | 2.758 | 1.34 | 3.441 |
| G3 | A/V^3 | second-stage cubic in X | 0.0217 | 0.03167 | 0.01416 | 0.01204 |
| GX2V | A/V^3 | second stage, X^2 V term | -0.03053 | -0.04353 | 0.002235 | -0.005188 |
| GXV2 | A/V^3 | second stage, X V^2 term | -0.009935 | -0.01491 | -0.0001267 | -0.002273 |
| G2 | uS | second-stage output conductance | 227.1 | 215.1 | 93.84 | 235.4 |
| GO3 | A/V^3 | cubic of the output conductance | -0.000611 | -0.0009165 | -1.483e-05 | -0.0001205 |
| C2 | pF | output node | 1.138 | 1.218 | 1.212 | 1.051 |
| CC | pF | Miller capacitor | 2.551 | 2.8 | 2.799 | 2.303 |
| RZ | kohm | Miller zero resistor | 1.165 | 1.294 | 1.272 | 1.04 |
| CVG | pF | op-amp input with wiring and the bank's B plate | 1.363 | 1.315 | 1.297 | 1.434 |
| CV | pF | wiring and the bank's A plate at an output | 0.1527 | 0.1531 | 0.1532 | 0.1524 |
| RLOAD | kohm | next stage's input resistor | 10 | 11.12 | 10.89 | 8.92 |
| CLOAD | pF | next stage's capacitance | 1 | 1 | 1 | 1 |
| ECXX | A/V^2 | even current a side, X^2 term | 0.00421 | 0.003011 | 0.003774 | 0.006015 |
| ECXV | A/V^2 | even current a side, X V term | 0.0004262 | 0.0003038 | 0.0003506 | 0.0005657 |
| ECVV | A/V^2 | even current a side, V^2 term | -2.525e-05 | -4.21e-05 | -1.48e-06 | -1.68e-05 |
| GCM0 | mS | output common-mode conductance a side | 0.4841 | 0.4322 | 0.316 | 0.5811 |
| CCM0 | pF | output common-mode capacitance a side | 0 | 0 | 0 | 0 |
| GCMW | mS | CMFB current a side per volt of W | 0.9851 | 0.7377 | 0.5608 | 1.382 |
| ACM | V/V | CMFB output W over the output common mode | 32.77 | 31.95 | 36.66 | 33.73 |
| TCM | ns | time constant of the CMFB pole | 82.51 | 87.28 | 91.4 | 77.32 |
| KXC | A/V^2 | differential current per X and output common mode | 0.001707 | 0.001271 | 0.001391 | 0.002275 |
| KVC | A/V^2 | differential current per V and output common mode | -0.0002406 | -0.0003817 | -1.384e-05 | -0.0001449 |
| KXW | A/V^2 | differential current per X and W | 3.262e-05 | 5.797e-05 | 4.006e-07 | 1.341e-05 |
| KVW | A/V^2 | differential current per V and W | 0.0004056 | 0.0003394 | 0.0003447 | 0.0005498 |
| VDD | V | supply, for the clamp | 1.2 | 1.14 | 1.14 | 1.32 |
| VCM | V | output common mode, for the clamp | 0.3 | 0.3 | 0.3 | 0.3 |

CCM0 is kept as a parameter, but the fit at every corner gave a negative
capacitance, which the bench drops.

The model against the transistors, in-band IIP3 from two tones of -26 dBV at
300 and 500 kHz, code 14 (bench model in `make test` on a clean clone,
2026-12-23, commit a9374fd):

| corner | model | transistors, extracted | difference |
|---|---|---|---|
| tt | 21.43 dBV | 19.32 dBV | 2.10 dB |
| ss_hot | 15.92 dBV | 14.57 dBV | 1.35 dB |
| ss_cold | 25.00 dBV | 22.43 dBV | 2.57 dB |
| ff_cold | 27.61 dBV | 23.56 dBV | 4.05 dB, over the 3 dB of the row |

At ff_cold the model misses the transistors' upper IM3 product (2f2 - f1)
by 8 dB since the op-amp's currents follow the bias; the row stands on
signoff/pending (design notes, The op-amp revision).

Out of band, tones of -26 dBV at 10 and 20.2 MHz with the IM3 product at
200 kHz referred to the input, the model reads 26.80, 26.74, 22.30 and
26.69 dBV at tt, ss_hot, ss_cold and ff_cold at code 14 (same run). At
ss_cold and code 6, the code the tester's search picks there, the model
reads 20.67 dBV and the transistors 20.27 dBV (bench model_oob at ss_cold,
same run). The transistors were not run out of band at the other corners
in that run. A deck run of 2026-12-23 (commit df2b98f) read 26.2 dBV at tt,
known to about 1 dB there because the product lies near the simulation's
floor. The stretch rows of +20 dBV, on the model and on the transistors,
are met at ss_cold with the revised op-amp.
