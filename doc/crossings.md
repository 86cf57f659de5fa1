# AGOLF crossings

`make crossings` runs each block's shortest bench at the crossings that the
specification's ranges allow, outside the four corners that sign-off judges:
slow and cold (the ss_cold corner itself), and fast process hot at low supply
(ff, 85 C, 1.14 V). Schematic, with estimated wire loads. Run of 2026-12-22,
on the cells as committed with this file.

## agolf_opamp (blk_opamp)

| figure | ss_cold | ff, 85 C, 1.14 V |
|---|---|---|
| output CM (V) | 0.297 | 0.300 |
| DC gain (dB) | 61.6 | 58.4 |
| GBW, loaded (MHz) | 105 | 83 |
| DM loop PM, worst case (deg) | 72.5 | 84.4 |
| input noise at 200 kHz (nV/rtHz) | 6.69 | 9.09 |
| gain drop at 0.15 V out (dB) | -0.03 | 4.30 |
| supply current (uA) | 405 | 989 |

At ff, 85 C and 1.14 V the op-amp keeps its output common mode (it lost it
before the second-stage loads followed a replica of the driver:
doc/design-notes.md). The DC gain is 1.6 dB under the plan's 60 dB, and the
gain falls 4.3 dB at the swing edge. No row is judged there; the nearest
judged points are ss_hot (iip3 16.7 dBV) and ff_cold at 85 C (startup).

## agolf_bias (blk_bias)

| figure | ss_cold | ff, 85 C, 1.14 V |
|---|---|---|
| IB1 = IB2 (uA) | 6.26 | 14.23 |
| supply current (uA) | 25.4 | 57.1 |
| settling from the zero-current state (us) | 0.09 | 0.11 |

## agolf_capbank and agolf_tgate (ss_cold)

Largest Ron x C of a branch 0.82 ns (bound 1.59 ns); C rises with every code
step. Tgate Ron 385 ohm at 0.30 V, 17.1 kohm at worst over the rail; the
test path's roll-off at 1 MHz 0.17%.
