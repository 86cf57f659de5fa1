# AGOLF datasheet

Tunable channel-select filter for a zero-IF receiver: a fully differential
Tow-Thomas biquad, second-order Butterworth low-pass, 1.00 MHz after tuning,
+6 dB, on IHP SG13G2 1.2 V devices.

Where the figures come from. The rows of the specification are judged by
`signoff run signoff/agolf.toml` (`make test`); the README gives their worst
figures. The block figures below come from `make blocks`, which runs
`signoff sim signoff/agolf.toml blk_opamp blk_opamp_cm blk_bias blk_capbank
blk_tgate --corner C` at each corner. Every figure here is from the
**schematic** with estimated wire loads: no block is drawn yet. The corners
are the specification's:

| corner | process | VDD | temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_hot | ss | 1.14 V | 85 C | wcs |
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |

## Pins (agolf_top)

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.14..1.32 V |
| INP, INN | in | differential input, common mode 0.30 V; 5 kohm (Rin) to A1's virtual ground |
| OUTP, OUTN | out | differential output, common mode 0.30 V; drives the next stage (10 kohm to its virtual ground, 1 pF) |
| VCM | in | 0.30 V reference: gate of each CMFB error amp, and the N input's level in test mode |
| D0..D4 | in | the tuning code, VDD logic; C = 11.46 pF + code x 0.3235 pF at typical; larger code, lower cut-off |
| TEST_EN | in | 1: TONE drives INP through a tgate, INN is held at VCM through another |
| TONE | in | the tester's tone, on a pad (2 pF) |
| ATB_EN0..2 | in | one-hot test-bus select: 0 OUTP/OUTN, 1 CMS1/CMC1, 2 CMS2/CMC2; all 0 in normal use |
| ATBP, ATBN | out | the analog test bus, on pads, read by the tester into 10 pF and 1 Mohm |

The controller that drives D0..D4, TEST_EN and ATB_EN from a three-wire port
is not built yet (signoff/pending: controller). The benches drive these pins
from sources at VDD levels.

## Tuning procedure

The benches run this procedure; `make demo` runs it at typical.

1. TEST_EN = 1, ATB_EN0 = 1 (ATB_SEL = 1): TONE reaches INP, INN rests at VCM,
   OUTP/OUTN reach ATBP/ATBN through 0.5 kohm of rppd and a tgate each.
2. For each code tried, measure |ATB(1 MHz)| / |ATB(100 kHz)| with a tone at
   each frequency. Successive approximation, MSB first, finds the largest
   code whose ratio is still above -3.01 dB. Then that code and its two
   neighbours are compared, and the one nearest -3.01 dB is kept: at most 8
   measurements (meas/search.py).
3. Write the code with TEST_EN = 0 and ATB_SEL = 0, so the bus opens and the
   input tgates open.

Codes chosen on the schematic (tune bench; the main path measured at that
code):

| corner | code | fc | gain at 100 kHz | rejection at 10 MHz |
|---|---|---|---|---|
| tt | 14 | 0.99681 MHz | 5.929 dB | 40.03 dB |
| ss_hot | 5 | 0.99707 MHz | 5.942 dB | 40.12 dB |
| ss_cold | 6 | 0.99767 MHz | 5.937 dB | 38.91 dB |
| ff_cold | 26 | 0.99853 MHz | 5.913 dB | 39.93 dB |

The test path's own roll-off at 1 MHz is 0.07..0.17% (blk_tgate below), under
the plan's 0.3% share of the cut-off budget. The rppd drift over temperature
after a trim at 27 C (about +-1.1% over -40..85 C, the plan's estimate) is
not a row and is not simulated here.

Response at typical, codes 0, 14 and 31 (bench response, schematic, `make
plots`): ![response](response_tt.png)

## Test-bus readouts

With ATB_SEL = 2 or 3 the tester reads a CMFB's nodes at DC through the
series rppd into its 1 Mohm (blk_tgate, schematic):

| corner | ATBP / CMS | ATBN / CMC | Ron of a tgate at 0.30 V |
|---|---|---|---|
| tt | 0.810 | 0.466 | 252 ohm |
| ss_hot | 0.793 | 0.440 | 373 ohm |
| ss_cold | 0.797 | 0.445 | 385 ohm |
| ff_cold | 0.827 | 0.495 | 164 ohm |

Output path, ATB_SEL = 1, into the tester's 10 pF and 1 Mohm:

| corner | -3 dB bandwidth | roll-off at 1 MHz against 100 kHz |
|---|---|---|
| tt | 21.1 MHz | 0.11% |
| ss_hot | 17.2 MHz | 0.17% |
| ss_cold | 17.0 MHz | 0.17% |
| ff_cold | 25.7 MHz | 0.07% |

## Supply current

1.467 mA at typical (idd bench: transient from power-up, code 14; limit
2.0 mA). Each op-amp draws 718 uA at tt in blk_opamp (706 ss_hot, 405
ss_cold, 722 ff_cold); the bias block 41 uA.

## Blocks

### agolf_opamp (blk_opamp, blk_opamp_cm)

In blk_opamp the op-amp is an integrator with A2's loads: 10 kohm input
resistors, a 16 pF integrating capacitor (11.5 and 21.5 pF for codes 0 and
31), and a 100 kohm DC path. It drives R3, the next stage and, in test mode,
the tester. blk_opamp_cm breaks the CMFB loop at CMS-CMI.

| figure | tt | ss_hot | ss_cold | ff_cold | plan |
|---|---|---|---|---|---|
| DC gain (dB) | 61.2 | 59.1 | 61.6 | 62.7 | >= 60 |
| GBW, loaded (MHz) | 101 | 75 | 105 | 141 | >= 50 |
| DM loop PM, worst case (deg) | 80.2 | 87.1 | 72.5 | 69.9 | |
| CMFB loop PM, worst case (deg) | 66.9 | 67.4 | 67.4 | 66.6 | |
| input noise at 200 kHz, differential (nV/rtHz) | 8.01 | 9.38 | 6.69 | 6.44 | <= 10.4 at ss_hot |
| input noise at 2 kHz (nV/rtHz) | 53.3 | 61.3 | 47.0 | 44.0 | |
| lowest output at the swing edge (V) | 0.150 | 0.150 | 0.148 | 0.150 | |
| gain drop at 0.15 V out (dB) | 1.27 | 2.42 | -0.03 | 0.46 | |
| outputs with CMS at VDD (V) | 0.031 | 0.042 | 0.015 | 0.022 | pulled down (R3) |
| tail Vsd with the input CM at 0.38 V (V) | 0.46 | 0.40 | 0.32 | 0.59 | >= 0.15 |
| supply current (uA) | 718 | 706 | 405 | 722 | <= 800 |

Not met against the plan: the DC gain at ss_hot is 59.1 dB against the plan's
60 dB. No row reads DC gain. Its effect shows in the rows gain, cutoff and
iip3 at ss_hot, which are met (README). The drivers' overdrive is above the
plan's 0.05..0.06 V (R4; doc/review.md), and iip3 at ss_hot is met at
16.7 dBV with the lowest output at 0.171 V.

### agolf_bias (blk_bias)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IB1 = IB2 (uA) | 10.05 | 10.27 | 6.26 | 9.62 |
| supply current (uA) | 40.5 | 41.4 | 25.4 | 38.8 |
| settling from the zero-current state (us) | 0.08 | 0.13 | 0.09 | 0.05 |

### agolf_capbank (blk_capbank)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| C at code 0 (pF) | 11.46 | 12.61 | 12.60 | 10.31 |
| C at code 14 (pF) | 15.99 | 17.58 | 17.58 | 14.39 |
| C at code 31 (pF) | 21.49 | 23.63 | 23.62 | 19.34 |
| code 0 and 31 against Cnom = 15.92 pF | 0.720, 1.350 | 0.792, 1.485 | 0.792, 1.484 | 0.648, 1.215 |
| largest step (%) | 2.82 | 2.82 | 2.82 | 2.82 |
| C rises with every code step (c_rises) | 1 | 1 | 1 | 1 |
| largest Ron x C of a branch (ns) | 0.46 | 0.77 | 0.82 | 0.26 |

The plan's switch bound is 1.59 ns at ss_cold, 1% of the nominal RC.

## Crossings

Outside the four corners, at the crossings the specification's ranges allow,
see doc/crossings.md.
