# AGOLF datasheet

AGOLF is the channel-select filter of a zero-IF receiver. It is a fully
differential Tow-Thomas biquad, a second-order Butterworth low-pass with
+6 dB of gain, tuned to 1.00 MHz by a 5-bit code that switches binary
cap_cmim banks in both integrators. It runs on the IHP SG13G2 1.2 V devices
from 1.14 to 1.32 V and -40 to 85 C. A test mode lets the production tester
put a tone on the input and read the output, or either op-amp's common-mode
nodes, on an analog test bus.

The op-amp is drawn, and every figure with an op-amp in it comes from its
extracted netlist (layout/agolf_opamp.tcl, built by `make layout`) unless it
is marked schematic. The other blocks are schematic with estimated wire
loads. The rows of the specification are judged by
`signoff run signoff/agolf.toml` (`make test`), and the README gives their
worst figures. The block figures come from `make blocks` (run of
2026-12-22), which runs
`signoff sim signoff/agolf.toml blk_opamp blk_opamp_cm blk_bias blk_capbank blk_tgate blk_atb --corner C`
at each corner:

| corner | process | VDD | temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_hot | ss | 1.14 V | 85 C | wcs |
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V |
| INP, INN | in | differential input at 0.30 V common mode, 5 kohm (Rin) to A1's virtual ground |
| OUTP, OUTN | out | differential output at 0.30 V common mode, for a next stage of 10 kohm to its virtual ground and 1 pF |
| VCM | in | 0.30 V reference for both common-mode loops, and INN's level in test mode |
| D0..D4 | in | tuning code at VDD levels with D0 the LSB, C = 11.46 pF + code x 0.3235 pF at typical (a larger code gives a lower cut-off) |
| TEST_EN | in | 1 connects TONE to INP and VCM to INN through a tgate each |
| TONE | in | the tester's tone, on a pad (2 pF) |
| ATB_EN0..2 | in | one-hot test-bus select, all 0 in normal use (table below) |
| ATBP, ATBN | out | the analog test bus, on pads, read by the tester into 10 pF and 1 Mohm |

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

A frame is exactly 8 bits, sent MSB first while SEN is high. The word is
written at SEN's falling edge. A frame of any other length (0, 7, 9, 16 bits
or a frame cut by a SEN glitch) writes nothing and leaves the last word in
place. The next frame starts afresh, so no recovery sequence is needed.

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

## Tuning

The tester tunes each part once. The tune bench runs the same procedure, and
`make demo` runs it at typical.

1. Power up with RSTN low, then release it. The filter runs at code 14 in
   normal mode.
2. Write the frame 0xA0 + code (TEST_EN = 1, ATB_SEL = 1) with code 16, the
   first trial of the search. TONE then reaches INP, INN rests at VCM, and
   OUTP/OUTN reach ATBP/ATBN.
3. Drive TONE at 100 kHz and then at 1 MHz, each settled for at least 20 us,
   and read the differential amplitude on ATBP/ATBN. The ratio
   |ATB(1 MHz)| / |ATB(100 kHz)| in dB is the figure for that code.
4. Search the code by successive approximation, MSB first. Each trial sets
   one more bit, writes 0xA0 + code and measures the ratio, and keeps the bit
   while the ratio is still above -3.01 dB (a larger code gives more
   capacitance and a lower ratio). After five trials, the code found and its
   two neighbours are compared, and the one whose ratio is nearest -3.01 dB is
   kept. That is at most 8 codes measured.
5. Write the chosen code alone (frame 0x00 + code: TEST_EN = 0, ATB_SEL = 0),
   which opens the bus and both input tgates.

A tester that wants to check the common-mode loops writes 0xC0 + code (A1)
or 0xE0 + code (A2) and reads CMS and CMC on the bus through the dividers in
the test-bus table. The last frame must always be 0x00 + code.

Codes chosen by the tune bench in the signoff run of the README (extracted
op-amp), with the main path measured at that code in normal mode:

| corner | code | fc | gain at 100 kHz | rejection at 10 MHz |
|---|---|---|---|---|
| tt | 14 | 0.99705 MHz | 5.930 dB | 39.98 dB |
| ss_hot | 5 | 0.99735 MHz | 5.942 dB | 40.06 dB |
| ss_cold | 6 | 0.99823 MHz | 5.938 dB | 38.76 dB |
| ff_cold | 26 | 0.99873 MHz | 5.913 dB | 39.89 dB |

Over 20 mismatch samples at tt, each tuned by its own search, every sample
chose code 14 and fc lay between 0.9922 and 0.9985 MHz (same run).

The test path's own roll-off at 1 MHz is 0.07 to 0.17% (blk_tgate below),
inside the 0.3% share of the cut-off budget. The rppd drift over temperature
after a trim at 27 C (about 1.1% either way over -40 to 85 C, estimated) is
not a row and is not simulated.


## Performance

Every row of the specification, with its worst figure over the corners it
names, from one run of `signoff run signoff/agolf.toml` (`make test` on a
clean clone, 2026-12-22). "Extracted" means the filter on transistors with
both op-amps as the drawn op-amp's extracted netlist and the other blocks
schematic. "Model" means rtl/agolf_model.sv with its parameters from block
runs at that corner. The logic rows are from the RTL in Icarus and from the
routed controller.

| row | limit | worst | corner | from |
|---|---|---|---|---|
| cutoff, -3 dB after tuning | 0.97..1.03 MHz | 0.99705 MHz | tt | extracted |
| gain at 100 kHz | 5.5..6.5 dB | 5.913 dB | ff_cold | extracted |
| iip3, in band | >= 0 dBV | 16.53 dBV | ss_hot | extracted |
| noise at 200 kHz, input-referred | <= 40 nV/rtHz | 34.79 nV/rtHz | ss_hot, code 31 | extracted, .noise |
| rejection at 10 MHz | >= 34 dB | 38.76 dB | ss_cold | extracted |
| pm_int1 | >= 60 deg | 73.5 deg | ss_cold | extracted |
| pm_int2 | >= 60 deg | 63.5 deg | ss_cold, code 31, ATB_SEL 2 | extracted |
| pm_cmfb1 | >= 55 deg | 74.0 deg | ff_cold | extracted |
| pm_cmfb2 | >= 55 deg | 64.8 deg | ff_cold | extracted |
| startup, at -40 and 85 C | <= 20 us | 0.98 us | ss, -40 C | extracted |
| idd | <= 2.0 mA | 1.467 mA | tt | extracted |
| function_typical | 5.5..6.5 dB | 5.935 dB | tt | extracted, controller through d_cosim |
| function | 5.5..6.5 dB | 5.918 dB | ff_cold | extracted, controller through d_cosim |
| iip3_oob (stretch) | >= 20 dBV | 29.02 dBV | ss_cold | model |
| offset_sigma (stretch) | <= 8 mV | 1.39 mV | tt, 20 samples | extracted |
| model_agreement | <= 3 dB | 0.80 dB | ff_cold | model against extracted |
| cosim_shift | >= 4.5 dB | 5.63 dB | tt | extracted, controller through d_cosim |
| logic_bench | 0 failures | 0 in 131 checks | | RTL |
| logic_reset | 0 unknown bits | 0 | | RTL |
| flow_setup | >= 0 ns | 39.87 ns | slow and fast, 5% derate | routed |
| flow_hold | >= 0 ns | 0.174 ns | slow and fast, 5% derate | routed |
| flow_route | 0 violations | 0 | | routed |

The project adds its own rows in the same run: function_mismatch (5.910 dB
at worst over 20 samples at tt), cutoff_mismatch (0.99224 MHz at worst over
20 samples, each tuned by its own search) and model_code_step (the model's
largest cut-off step between adjacent codes, 2.874% at ss_cold against 3%).

The model against the transistors, in-band IIP3 at code 14 (same run):

| corner | model | transistors | difference |
|---|---|---|---|
| tt | 21.01 dBV | 21.03 dBV | 0.02 dB |
| ss_hot | 16.23 dBV | 16.53 dBV | 0.30 dB |
| ff_cold | 26.71 dBV | 25.92 dBV | 0.80 dB |
| ss_cold (not judged) | 23.23 dBV | 18.64 dBV | 4.59 dB |

At ss_cold the model is 4.6 dB optimistic. We use the model for records out
of band and for the code sweep, and the transistors for every in-band row.

The controller moves the filter as written (bench cosim, tt, extracted). Over
the serial port it writes code 0, code 31, the test mode with the output on
the bus, and normal mode again, while a 1 MHz tone runs. The 1 MHz gain is
5.056 dB at code 0 and -0.570 dB at code 31, and both op-amps' output common
modes stay at 0.2987 V (VCM 0.30 V) in every state.

### Curves

Response at typical for codes 0, 14 and 31 (bench response at tt,
extracted, `make plots`):

![response](response_tt.png)

Input-referred noise at code 14 (bench response at tt, extracted, .noise,
`make plots`):

![noise](noise_tt.png)

Output spectrum for two tones of -26 dBV at 300 and 500 kHz (bench iip3 at
tt, extracted, `make plots`):

![two tones](twotone_tt.png)

The model against the transistors for the same two tones (bench model at tt,
`make model-plot`):

![model](model_vs_transistors.png)

The drawn op-amp (layout/agolf_opamp.tcl, `make layout-plot`):

![layout](layout_opamp.png)

## Test bus

With ATB_SEL = 1 the output reaches the pads through 0.5 kohm of rppd and a
tgate into the tester's 10 pF and 1 Mohm (blk_tgate):

| corner | -3 dB bandwidth | roll-off at 1 MHz against 100 kHz |
|---|---|---|
| tt | 21.1 MHz | 0.11% |
| ss_hot | 17.2 MHz | 0.17% |
| ss_cold | 17.0 MHz | 0.17% |
| ff_cold | 25.7 MHz | 0.07% |

With ATB_SEL = 2 or 3 the tester reads an op-amp's CMS and CMC at DC through
the series rppd into its 1 Mohm. The pad voltage is the node's voltage times
the divider below (blk_tgate):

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
rises by 11.6 to 13.9 mV. The readout is therefore the loaded CMS, which looks
healthy, and not the outputs. The other op-amp moves by less than 0.04 mV.
The table compares TEST_EN = 1 at code 14 with the bus open and with the
op-amp on the bus, with the extracted op-amp
(`signoff sim signoff/agolf.toml blk_atb --corner C`, run
of 2026-12-22):

| corner | A1 output CM, bus open | A1 output CM, ATB_SEL = 2 | A1 shift | A2 shift, ATB_SEL = 3 | loaded CMS1 | ATBP |
|---|---|---|---|---|---|---|
| tt | 0.2987 V | 0.3115 V | 12.8 mV | 12.8 mV | 0.2995 V | 0.2426 V |
| ss_hot | 0.2981 V | 0.3120 V | 13.9 mV | 13.9 mV | 0.2990 V | 0.2372 V |
| ss_cold | 0.2970 V | 0.3106 V | 13.5 mV | 13.4 mV | 0.2978 V | 0.2372 V |
| ff_cold | 0.2992 V | 0.3108 V | 11.7 mV | 11.6 mV | 0.2999 V | 0.2481 V |

With the schematic op-amp and its estimated wire loads the same bench gave
12.7 mV at tt, 13.9 mV at ss_hot, 13.5 mV at ss_cold and 11.6 mV at ff_cold
for A1.

## Supply current

The IP draws 1.467 mA at typical (idd bench in the signoff run of the
README, extracted op-amp, a transient from power-up at code 14, limit
2.0 mA). Each
op-amp draws 718 uA at tt in blk_opamp (706 uA at ss_hot, 405 uA at ss_cold,
722 uA at ff_cold), and the bias block 40.5 uA.

## Blocks

### Op-amp (blk_opamp, blk_opamp_cm)

In blk_opamp the op-amp is an integrator with A2's loads. It has 10 kohm
input resistors, a 16 pF integrating capacitor (11.5 and 21.5 pF for codes 0
and 31) and a 100 kohm DC path, and it drives R3, the next stage and, in test
mode, the tester. blk_opamp_cm breaks the output CM loop at CMS-CMI, and its
first-stage CM loop is closed at LCS-LCG in both benches. The figures are
from the extracted op-amp. The schematic with its estimated wire loads gave
the same DC gain, noise, swing and current, a GBW 4 to 11 MHz higher,
differential margins 2.4 to 3.3 deg higher and output CM margins about 1 deg
higher.

| figure | tt | ss_hot | ss_cold | ff_cold | planned |
|---|---|---|---|---|---|
| DC gain (dB) | 61.2 | 59.1 | 61.6 | 62.7 | >= 60 |
| GBW, loaded (MHz) | 94 | 71 | 97 | 130 | >= 50 |
| differential loop PM, worst case (deg) | 77.2 | 83.8 | 69.4 | 67.5 | |
| output CM loop PM, worst case (deg) | 65.9 | 66.5 | 66.4 | 65.7 | |
| input noise at 200 kHz, differential (nV/rtHz) | 8.01 | 9.38 | 6.69 | 6.44 | <= 10.4 at ss_hot |
| input noise at 2 kHz (nV/rtHz) | 53.3 | 61.3 | 47.0 | 44.0 | |
| lowest output at the swing edge (V) | 0.150 | 0.150 | 0.148 | 0.150 | |
| gain drop at 0.15 V out (dB) | 1.27 | 2.42 | -0.03 | 0.46 | |
| outputs with CMS at VDD (V) | 0.031 | 0.042 | 0.015 | 0.022 | pulled down |
| tail Vsd with the input CM at 0.38 V (V) | 0.46 | 0.40 | 0.32 | 0.59 | >= 0.15 |
| supply current (uA) | 718 | 706 | 405 | 722 | <= 800 |

The DC gain at ss_hot is 59.1 dB, under the 60 dB planned. No row reads DC
gain, and the rows it affects at ss_hot (gain, cutoff and iip3) are met.
The drivers' overdrive is 0.072 V at tt, above the 0.05 to 0.06 V first
planned, and iip3 at ss_hot is 16.53 dBV (signoff run of the README,
extracted op-amp).

### Bias (blk_bias)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IB1 = IB2 (uA) | 10.05 | 10.27 | 6.26 | 9.62 |
| supply current (uA) | 40.5 | 41.4 | 25.4 | 38.8 |
| settling from the zero-current state (us) | 0.08 | 0.13 | 0.09 | 0.05 |

### Capacitor bank (blk_capbank)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| C at code 0 (pF) | 11.46 | 12.61 | 12.60 | 10.31 |
| C at code 14 (pF) | 15.99 | 17.58 | 17.58 | 14.39 |
| C at code 31 (pF) | 21.49 | 23.63 | 23.62 | 19.34 |
| codes 0 and 31 against Cnom = 15.92 pF | 0.720, 1.350 | 0.792, 1.485 | 0.792, 1.484 | 0.648, 1.215 |
| largest step (%) | 2.82 | 2.82 | 2.82 | 2.82 |
| C rises with every code step (c_rises) | 1 | 1 | 1 | 1 |
| largest Ron x C of a branch (ns) | 0.46 | 0.77 | 0.82 | 0.26 |

The switch bound is 1.59 ns at ss_cold, 1% of the nominal RC.

## Crossings

The figures outside the four corners, at the crossings that the
specification's ranges allow, are in doc/crossings.md.
