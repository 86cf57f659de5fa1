file mkdir build/layout
cellname rename (UNNAMED) agolf_capbank
load agolf_capbank
units microns
source layout/draw.tcl

# UNIT CAPACITOR
# The schematic's units carry the same w and l.
set cw 14.79
set cl 14.79
set hx [expr {$cw / 2.0 + 0.6}]
set hy [expr {$cl / 2.0 + 0.6}]
set px [snap [expr {$cw + 1.8}]]
set py [snap [expr {$cl + 1.8}]]

# ARRAY, top row first: F fixed (bottom plate on B), 0 to 4 the branch of each unit
# The fixed units form the outer ring, and every branch is point-symmetric
# about branch 0 at the centre.
set plan {
    {F F F F F F F F F F F F F}
    {F 4 3 4 2 4 1 4 2 4 3 4 F}
    {F F 3 4 3 4 0 4 3 4 3 F F}
    {F 4 3 4 2 4 1 4 2 4 3 4 F}
    {F F F F F F F F F F F F F}
}
set rows [llength $plan]
set cols [llength [lindex $plan 0]]
proc xcol {c} { global px cols; return [expr {($c - ($cols - 1) / 2.0) * $px}] }
proc yrow {i} { global py rows; return [expr {($rows - 1 - $i) * $py}] }

# Metal3 tracks under each column, one slot a net, and a Metal2 bus a net
# under the bottom row
set slot [dict create F -5 0 -3 1 -1 2 1 3 3 4 5]
set bus [dict create F 1.0 0 1.8 1 2.6 2 3.4 3 4.2 4 5.0]
dict for {net y} $bus { dict set bus $net [expr {$y - $hy}] }

# UNITS
# Each bottom plate drops through Via4 and Via3 in its Metal5 margin, below
# the MIM, onto its net's track.
set ydrop [expr {-$cl / 2.0 - 0.3}]
set track [dict create]
for {set i 0} {$i < $rows} {incr i} {
    for {set c 0} {$c < $cols} {incr c} {
        set net [lindex $plan $i $c]
        set x [xcol $c]; set y [yrow $i]
        place cap_cmim $x $y $hx $hy w $cw l $cl
        set xs [expr {$x + [dict get $slot $net]}]
        stack 3 5 $xs [expr {$y + $ydrop}]
        dict lappend track "$c $net" [expr {$y + $ydrop}]
    }
}

# TOP PLATES (A): TopMetal1 bridges to each neighbour
set tx [expr {$cw / 2.0 - 0.7}]
set ty [expr {$cl / 2.0 - 0.7}]
for {set i 0} {$i < $rows} {incr i} {
    for {set c 0} {$c < $cols} {incr c} {
        set x [xcol $c]; set y [yrow $i]
        if {$c < $cols - 1} { r m6 [expr {$x + $tx}] [expr {$y - 1}] [expr {[xcol [expr {$c + 1}]] - $tx}] [expr {$y + 1}] }
        if {$i < $rows - 1} { r m6 [expr {$x - 1}] [expr {$y - $ty}] [expr {$x + 1}] [expr {[yrow [expr {$i + 1}]] + $ty}] }
    }
}

# SWITCHES AND DRIVERS
# Device helpers on the kit's generator with its own contacts and vias: fet
# centres the device's active area at (cx, cy), with its gate contact at the
# bottom (nmos) or the top (pmos), and returns its stripes from the left.
# Under 0.6 um its stripes and gate pad break M2.b, so no device is narrower.
proc fet {type w nf cx cy {viagate 100}} {
    set sx [expr {[unitwidth $nf 0.13] / 2.0}]
    if {$type eq "nmos"} {
        place sg13_lv_nmos $cx $cy $sx [expr {$w / 2.0 + 0.37}] \
            w $w l 0.13 nf $nf topc 0 botc 1 conn_gates 1 viagate $viagate
    } else {
        place sg13_lv_pmos $cx $cy [expr {$sx + 0.31}] [expr {$w / 2.0 + 0.31}] \
            w $w l 0.13 nf $nf topc 1 botc 0 conn_gates 1 viagate $viagate
    }
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$cx + ($i - $nf / 2.0) * 0.51}] }
    return $xs
}
proc cut2 {x y} { r via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc sext {w} { return [expr {max($w / 2.0 - 0.135, 0.145)}] }

# Rows: the switches hang below the array with their active bottoms on one
# line, a substrate tap, the driver NMOS, the driver PMOS in one well, a well tap.
set ybot [expr {-$hy - 3.0}]
set ysrc [expr {-$hy - 0.5}]
set ydrn [expr {-$hy + 0.3}]
set ygate [expr {$ybot - 0.22}]
set yptap [expr {$ybot - 0.9}]
set yn [expr {$ybot - 1.7}]
set ymid [expr {$yn - 2.1}]
set yp [expr {$ymid - 0.9}]
set yntap [expr {$yp - 3.2}]

# bit: column, switch w a finger and fingers, first inverter n/p, second inverter n/p
set bits {
    0 4 1 1 {0.6 0.6} {0.6 1.2}
    1 5 2 1 {0.6 0.6} {0.6 1.2}
    2 6 2 2 {0.6 0.6} {0.6 1.2}
    3 7 2 4 {0.6 0.6} {0.6 1.2}
    4 8 2 8 {0.6 0.6} {1.2 2.4}
}
foreach {k c wf nf inv1 inv2} $bits {
    set xc [xcol $c]

    # switch: B on the even stripes, the branch node on the odd ones
    set xsw [expr {$xc + 1.0}]
    set xs [fet nmos $wf $nf $xsw [expr {$ybot + $wf / 2.0}]]
    set top [expr {$ybot + $wf / 2.0 + [sext $wf]}]
    set even {}; set odd {}
    foreach {xe xo} $xs { lappend even $xe; if {$xo ne ""} { lappend odd $xo } }
    foreach x $even { vw m2 $x [expr {$top - 0.1}] [expr {$ysrc + 0.15}] 0.2; cut2 $x $ysrc }
    foreach x $odd { vw m2 $x [expr {$top - 0.1}] [expr {$ydrn + 0.15}] 0.2; cut2 $x $ydrn }
    set xb [expr {$xc + [dict get $slot F]}]
    set xn [expr {$xc + [dict get $slot $k]}]
    hw m3 $xb [expr {[lindex $even end] + 0.2}] $ysrc
    hw m3 [expr {min($xn, [lindex $odd 0]) - 0.2}] [expr {max($xn, [lindex $odd end]) + 0.2}] $ydrn
    dict lappend track "$c F" $ysrc
    dict lappend track "$c $k" $ydrn

    # drivers: D into the first inverter, its output into the second, whose
    # output takes the switch's gate strap
    set x1 [expr {$xc + 4.6}]
    set x2 [expr {$xc + 6.4}]
    foreach x [list $x1 $x2] sizes [list $inv1 $inv2] {
        lassign $sizes wn wp
        set yc [expr {$yn - $wn / 2.0}]
        fet nmos $wn 1 $x $yc 0
        vw m2 [expr {$x - 0.255}] $yc $yptap 0.2
        vw m2 [expr {$x + 0.255}] $yc [expr {$yn + 0.35}] 0.2
        cut2 [expr {$x + 0.255}] $yc
        set ycp [expr {$yp - $wp / 2.0}]
        fet pmos $wp 1 $x $ycp 0
        vw m2 [expr {$x - 0.255}] $ycp $yntap 0.2
        vw m2 [expr {$x + 0.255}] $ycp [expr {$yp - $wp - 0.35}] 0.2
        cut2 [expr {$x + 0.255}] $ycp
        vw m1 $x [expr {$yn - $wn - 0.22}] [expr {$yp + 0.22}] 0.26
        set yout [expr {$x == $x2 ? $ygate : $yc}]
        vw m3 [expr {$x + 0.255}] [expr {$ycp - 0.15}] [expr {$yout + 0.15}] 0.2
    }
    via 2 [expr {$x1 + 0.255}] $ymid
    via 1 $x2 $ymid
    hw m2 [expr {$x1 + 0.255}] $x2 $ymid 0.3
    hw m2 $xsw [expr {$x2 + 0.405}] $ygate 0.2
    cut2 [expr {$x2 + 0.255}] $ygate
    set xd($k) $x1
}

# TRACKS AND BUSES
set xlo [dict create]; set xhi [dict create]
dict for {key ys} $track {
    lassign $key c net
    set x [expr {[xcol $c] + [dict get $slot $net]}]
    set yb [dict get $bus $net]
    lappend ys $yb
    vw m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    via 2 $x $yb
    if {![dict exists $xlo $net] || $x < [dict get $xlo $net]} { dict set xlo $net $x }
    if {![dict exists $xhi $net] || $x > [dict get $xhi $net]} { dict set xhi $net $x }
}
dict for {net y} $bus { hw m2 [expr {[dict get $xlo $net] - 0.2}] [expr {[dict get $xhi $net] + 0.2}] $y }

# TAPS AND WELL
set xt1 [expr {[xcol [lindex $bits 1]] - 1.5}]
set xt2 [expr {[xcol [lindex $bits end-4]] + 8.0}]
tap p $xt1 $xt2 $yptap
tap n $xt1 $xt2 $yntap
r nwell [expr {$xt1 - 0.6}] [expr {$yntap - 0.6}] [expr {$xt2 + 0.6}] [expr {$yp + 0.6}]

# PORTS
pin A metal6 [expr {([xcol 0] + [xcol 1]) / 2.0}] [yrow 0]
pin B metal2 0 [dict get $bus F]
foreach k {0 1 2 3 4} { pin D$k metal1 $xd($k) [expr {$ymid - 0.6}] }
pin VDD metal2 [expr {$xt1 + 1}] $yntap
pin VSS metal2 [expr {$xt1 + 1}] $yptap

gds write build/layout/agolf_capbank.gds
quit -noprompt
