AGOLF iq_ac: I and Q of the pair at the nominal code 14, one AC run, for their mismatch in gain, phase and cut-off
.param code=14 testen=0 atbsel=0 tedge=0
Vvdd vdd 0 dc {vdd}
Vd vd 0 dc 0 ac 1
.include iq_harness.inc
.include pins.inc

* Q'S BUS ENABLES
Va3 atb_en3 0 0
Va4 atb_en4 0 0
Va5 atb_en5 0 0

.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice
.include ../spice/agolf_iq.spice

.control
set wr_singlescale
set wr_vecnames

* Source stepping finds the pair's operating point in 5 s, where ngspice's
* dynamic gmin stepping takes 13 s to the same point, and the AC run solves it again.
option gminsteps=0
op
let idd = -vvdd#branch*1e3
echo "idd_pair_ma = $&idd"

* 100 points a decade put the cut-off within 0.02% by straight lines in log f.
ac dec 100 10k 3meg
let hi = v(outip) - v(outin)
let hq = v(outqp) - v(outqn)
wrdata iq_ac.txt hi hq
.endc
.end
