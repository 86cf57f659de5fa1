# AGOLF crossings

AGOLF is signed off at four corners (tt, ss_hot, ss_cold and ff_cold), but
the specification's ranges allow other combinations of process, supply,
temperature and passives. The code tunes out the RC product, so the cases
most likely to break the design are slow transistors with the fastest
passives, fast transistors with the slowest, and the corners of headroom and
current. We run the tune bench, the stability and IIP3 benches and each
block's shortest bench at these crossings with `make crossings`, outside CI:

| crossing | MOS | VDD | temperature | R and C | configuration |
|---|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs | signoff/agolf.toml, a sign-off corner |
| ff, 85 C, 1.14 V | ff | 1.14 V | 85 C | bcs | signoff/agolf.toml, ff_cold with `--at temp=85 --at vdd=1.14` |
| ss_bcs_cold | ss | 1.14 V | -40 C | bcs | benches/crossings.toml |
| ff_wcs_hot | ff | 1.32 V | 85 C | wcs | benches/crossings.toml |

The last two have their own corners in benches/crossings.toml, which
includes the locked limits and adds the corners, the library and the benches
they need. It stays out of signoff/ because CI runs every configuration
there whole. Each run is `signoff sim CONFIG BENCH --corner C` with the
configuration above, from the runs of 2026-12-22. The op-amp is extracted
from its layout (layout/agolf_opamp.tcl, `make layout`) in every figure that
contains it, and the other blocks are schematic with estimated wire loads.

## Filter rows

The tune bench (benches/tune.py with one ngspice session a search) runs the
tester's search through the test path and then measures the main path at the
chosen code. stb and iip3 are the benches of the signoff run. At ss_cold
these rows are judged in the signoff run itself.

| figure | ff, 85 C, 1.14 V | ss_bcs_cold | ff_wcs_hot | row |
|---|---|---|---|---|
| code chosen | 24 | 26 | 5 | |
| test-path ratio at that code (dB) | -2.941 | -3.017 | -3.055 | |
| fc (MHz) | 1.0083 | 0.99969 | 0.99566 | 0.97 to 1.03 |
| gain at 100 kHz (dB) | 5.913 | 5.911 | 5.940 | 5.5 to 6.5 |
| rejection at 10 MHz (dB) | 39.90 | 39.14 | 40.39 | >= 34 |
| pm_int1, worst case (deg) | 75.4 | 71.6 | 69.6 | >= 60 |
| pm_int2, worst case (deg) | 71.4 | 61.3 | 69.0 | >= 60 |
| pm_cmfb1, worst case (deg) | 74.4 | 74.8 | 77.1 | >= 55 |
| pm_cmfb2, worst case (deg) | 67.4 | 65.2 | 69.6 | >= 55 |
| iip3 (dBV) | 11.97 | 24.13 | 11.45 | >= 0 |
| lowest op-amp output in the two-tone window (V) | 0.171 | 0.167 | 0.174 | |

Every figure holds its row. iip3 at ss_bcs_cold first gave no figure with
the extracted op-amp, because ngspice stopped at 2.18 us with the timestep
too small at the probe between A2's LCS and LCG. The iip3 deck now holds its
logic pins from the operating point and runs with abstol 1e-13 A
(doc/design-notes.md), and the three iip3 figures above are from that deck,
rerun on 2026-12-22.

The code range has five codes to spare at each end. The lowest R and C
(ss_bcs_cold) need code 26, as at ff_cold, and the highest (ff_wcs_hot) need
code 5, as at ss_hot. At ff, 85 C and 1.14 V the search kept code 24
(-2.941 dB) over code 25 (-3.093 dB), so fc is 0.8% high. signoff/agolf.toml
also holds the cut-off over 20 mismatch samples, so that run tuned each
sample too, with codes 24 and 25 and fc from 0.9925 to 1.0089 MHz.

Each stb figure is the worst over codes 0 and 31, normal mode and test mode
with ATB_SEL 0 to 3, and the op-amps' first-stage CM loops are counted under
pm_cmfb1 and pm_cmfb2. pm_int2 at ss_bcs_cold is 61.3 deg at code 31 with
ATB_SEL = 2, only 1.3 deg above its row. No operating point fell back to
ngspice's transient solution. iip3 at fast and hot is about 5 dB under its
ss_hot figure in the signoff run (16.53 dBV, extracted op-amp), and that is also
where the op-amp loses the most gain at the swing edge (below).

## Op-amp (blk_opamp)

| figure | ss_cold | ff, 85 C, 1.14 V | ss_bcs_cold | ff_wcs_hot | planned |
|---|---|---|---|---|---|
| output CM (V) | 0.297 | 0.300 | 0.297 | 0.301 | |
| DC gain (dB) | 61.6 | 58.5 | 61.2 | 58.7 | >= 60 |
| GBW, loaded (MHz) | 97 | 79 | 87 | 96 | >= 50 |
| differential loop PM, worst case (deg) | 69.4 | 81.5 | 63.6 | 82.7 | |
| input noise at 200 kHz (nV/rtHz) | 6.69 | 9.09 | 6.69 | 9.06 | |
| gain drop at 0.15 V out (dB) | -0.03 | 4.30 | -0.03 | 5.03 | |
| supply current (uA) | 405 | 989 | 405 | 1067 | |

The op-amp keeps its output common mode at every crossing. With the same
slow transistors, the fastest passives (ss_bcs_cold) give a worst
differential margin of 63.6 deg against 69.4 deg at ss_cold, and in the
filter pm_int2 falls to 61.3 deg. At fast and hot the DC gain is 58.5 and
58.7 dB, under the 60 dB planned, and the gain falls 4.3 to 5.0 dB at the
swing edge. No row reads either figure, and the rows that depend on them
(gain, cutoff and iip3) are met there.

## Offset with mismatch (offset)

The second stage's current is largest at fast and hot with a low supply,
where the output CM device carries its smallest share of the load current
(24% in a schematic run of the op-amp at its own bias). We run the offset
bench there over 20 mismatch samples with
`signoff sim signoff/agolf.toml offset --corner ff_cold --at temp=85 --at vdd=1.14 --samples 20 -j 2`
(run of 2026-12-23 at commit 6d8e2d3, extracted op-amp, the other blocks
schematic).

| figure | ff, 85 C, 1.14 V | row |
|---|---|---|
| output offset sigma, 20 samples (mV) | 1.27 | at most 8 (stretch) |
| output offset, least and greatest sample (mV) | -1.78, 2.35 | |
| output common mode, least and greatest sample (V) | 0.2958, 0.3043 | |

Every sample keeps its output common mode within 4.3 mV of VCM, so the CM
device stays in control with mismatch at the crossing.

## Bias (blk_bias)

| figure | ss_cold | ff, 85 C, 1.14 V | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|
| IB1 = IB2 (uA) | 6.26 | 14.23 | 8.04 | 11.85 |
| supply current (uA) | 25.4 | 57.1 | 32.6 | 47.5 |
| settling from the zero-current state (us) | 0.09 | 0.11 | 0.07 | 0.10 |
| settling after the ramps and the dip (us) | 0 | 0 | 0 | 0 |

## Capacitor bank (blk_capbank)

| figure | ss_cold | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|
| codes 0 and 31 against Cnom | 0.792, 1.484 | 0.648, 1.215 | 0.792, 1.485 |
| largest step (%) | 2.82 | 2.82 | 2.82 |
| C rises with every code step (c_rises) | 1 | 1 | 1 |
| largest Ron x C of a branch (ns) | 0.82 | 0.67 | 0.37 |

The switch bound is 1.59 ns. It binds at ss_cold, with the largest
capacitors and the weakest switches.

## Test switches and bus (blk_tgate)

| figure | ss_cold | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|
| tgate Ron at 0.30 V (ohm) | 385 | 385 | 189 |
| tgate Ron, worst over the rail (kohm) | 17.1 | 17.1 | 1.05 |
| output path bandwidth into the tester (MHz) | 17.0 | 18.9 | 21.4 |
| roll-off at 1 MHz (%) | 0.17 | 0.14 | 0.11 |
| ATBP / CMS, ATBN / CMC | 0.797, 0.445 | 0.827, 0.495 | 0.794, 0.441 |
| leakage from OUTP into the open bus (nA) | 0.0001 | 0.0001 | 3.3 |

## Misses

- The op-amp's DC gain is 58.5 dB at ff, 85 C, 1.14 V and 58.7 dB at
  ff_wcs_hot, against 60 dB planned. This is not a row.
- The op-amp's gain drop at 0.15 V out is 4.3 and 5.0 dB there, against
  2.4 dB at ss_hot, the worst judged corner. This is not a row, and iip3 is
  11.97 and 11.45 dBV there.

pm_int2 at ss_bcs_cold (61.3 deg) is met, with the least margin of any row
at any crossing.
