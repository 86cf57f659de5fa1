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
configuration above. Every leaf cell (op-amp, capacitor bank, bias, test
switch) is its extracted netlist, and the parents are schematic.

The first section holds the shipped op-amp, whose currents follow the bias,
and the IP's supply current (2026-12-23, commit a9374fd). Every later table
is from one `make crossings` of 2026-12-23 on commit 13c83e5, before that
revision, and was not run again. The filter's rows and the offset there are
figures of the previous op-amp. The bias, bank and test switch benches hold
no op-amp, and the revision changed none of those cells. The ss_cold figures
of the blocks are from `make blocks` (commit 4913910), and the filter's rows
at ss_cold are judged in the signoff run itself (README).

## The shipped op-amp

The op-amp's currents follow IBIAS (doc/design-notes.md, The op-amp
revision). Its own benches and the IP's supply current were run again at the
crossings on the extracted op-amp, with `signoff sim signoff/agolf_opamp.toml
opamp_loop opamp_ratio` at ff, 85 C, 1.14 V, the same benches of
benches/crossings.toml at the two passive crossings, and `signoff sim
signoff/agolf.toml idd` at ff, 85 C, 1.14 V (2026-12-23, commit a9374fd):

| figure | ff, 85 C, 1.14 V | ss_bcs_cold | ff_wcs_hot | limit |
|---|---|---|---|---|
| IBIAS (uA) | 14.23 | 8.01 | 11.90 | |
| pm_loop, worst of codes 0 and 31 (deg) | 64.9 | 67.2 | 66.4 | >= 60 |
| pm_cm_loop, worst (deg) | 76.0 | 70.2 | 81.0 | >= 55 |
| second-stage current over IBIAS | 26.66 | 26.73 | 26.89 | 23.4 to 28.6 |
| driver current over IBIAS | 24.59 | 18.80 | 24.75 | |
| op-amp supply current (uA) | 977 | 547 | 825 | |
| IP supply current, bench idd (mA) | 1.983 | | | 2.4 planned |

pm_loop holds at every crossing, and the IP draws 1.983 mA at the ff hot
crossing (code 14, the benches' source and loads), inside the 2.4 mA planned
there. At both fast and hot crossings the drivers carry 0.92 of the second
stage's current, the most of any case, so the CMFB devices keep 8% of it.

## Filter rows with the previous op-amp

From the `make crossings` of commit 13c83e5, with the op-amp before the
revision (doc/design-notes.md, The op-amp revision). The tune bench
(benches/tune.py with one ngspice session a search) runs the tester's search
through the test path and then measures the main path at the chosen code.
stb and iip3 are the benches of the signoff run.

| figure | ff, 85 C, 1.14 V | ss_bcs_cold | ff_wcs_hot | row |
|---|---|---|---|---|
| code chosen | 24 | 26 | 5 | |
| fc (MHz) | 1.0017 | 0.9922 | 0.9976 | 0.97 to 1.03 |
| gain at 100 kHz (dB) | 5.914 | 5.910 | 5.940 | 5.5 to 6.5 |
| rejection at 10 MHz (dB) | 40.00 | 39.23 | 40.35 | >= 34 |
| pm_int1, worst case (deg) | 75.4 | 70.5 | 69.7 | >= 60 |
| pm_int2, worst case (deg) | 71.5 | 60.6 | 69.1 | >= 60 |
| pm_cmfb1, worst case (deg) | 72.3 | 71.6 | 74.9 | >= 55 |
| pm_cmfb2, worst case (deg) | 65.5 | 62.8 | 67.5 | >= 55 |
| iip3 (dBV) | 12.87 | 24.37 | 12.42 | >= 0 |
| lowest op-amp output in the two-tone window (V) | 0.170 | 0.168 | 0.173 | |

With the previous op-amp every figure held its row. pm_int2 at ss_bcs_cold
was 60.6 deg, 0.6 deg above its row, the least margin of any row at any
crossing. With the same slow transistors the fastest passives need the
largest code (26), so A2 carries the least capacitance with the weakest
op-amp. Each stb figure is the worst over codes 0 and 31, normal mode and
test mode with ATB_SEL 0 to 3, and the op-amps' first-stage CM loops are
counted under pm_cmfb1 and pm_cmfb2. No operating point fell back to
ngspice's transient solution.

In that run the code range had five codes to spare at each end. The lowest
R and C (ss_bcs_cold) needed code 26, and the highest (ff_wcs_hot) code 5.
At ff, 85 C and 1.14 V the search kept code 24 (-3.001 dB) over codes 23
(-2.852 dB) and 25 (-3.157 dB).

## Offset with mismatch with the previous op-amp (offset)

The second stage's current is largest at fast and hot with a low supply,
where the output CM device carries its smallest share of the load current.
The offset bench ran there over 20 mismatch samples with
`signoff sim signoff/agolf.toml offset --corner ff_cold --at temp=85 --at vdd=1.14 --samples 20 -j 2`,
in the `make crossings` of commit 13c83e5.

| figure | ff, 85 C, 1.14 V | row |
|---|---|---|
| output offset sigma, 20 samples (mV) | 1.35 | at most 8 (stretch) |
| output offset, least and greatest sample (mV) | -1.98, 3.29 | |

## Bias (bench bias)

From the `make crossings` of commit 13c83e5, the ss_cold column from `make
blocks` of commit 4913910. The bench holds no op-amp, only two copies of its
bias diode XMpb, which the revision kept at two 8/1 um fingers.

| figure | ss_cold | ff, 85 C, 1.14 V | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|
| IB1 = IB2 (uA) | 6.27 | 14.23 | 8.01 | 11.90 |
| supply current (uA) | 25.5 | 57.1 | 32.5 | 47.7 |
| settling from the zero-current state (us) | 0.066 | 0.056 | 0.066 | 0.063 |
| settling after the ramps and the dip (us) | 0 | 0 | 0 | 0 |

## Capacitor bank (bench capbank)

From the `make crossings` of commit 13c83e5, the ss_cold column from `make
blocks` of commit 4913910. The bench holds no op-amp.

| figure | ss_cold | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|
| codes 0 and 31 against Cnom | 0.786, 1.490 | 0.646, 1.223 | 0.786, 1.491 |
| largest step (%) | 2.938 | 2.937 | 2.938 |
| largest Ron x C of a branch over 159.2 ns (%) | 0.554 | 0.460 | 0.249 |

The switch bound is 1%. It binds at ss_cold, with the largest capacitors and
the weakest switches.

## Test switch and bus (bench tgate)

From the `make crossings` of commit 13c83e5, the ss_cold column from `make
blocks` of commit 4913910. The bench holds no op-amp.

| figure | ss_cold | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|
| tgate Ron at 0.30 V (ohm) | 385 | 385 | 189 |
| tgate Ron, worst over the rail (kohm) | 17.1 | 17.1 | 1.05 |
| output path bandwidth into the tester (MHz) | 17.1 | 18.9 | 21.4 |
| roll-off at 1 MHz (%) | 0.17 | 0.14 | 0.11 |
| ATBP / CMS, ATBN / CMC | 0.797, 0.445 | 0.827, 0.495 | 0.794, 0.441 |
| leakage from OUTP into the open bus (nA) | 0.0001 | 0.0001 | 3.3 |
