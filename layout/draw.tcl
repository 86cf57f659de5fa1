# DRAWING PRIMITIVES
# Each cell's script loads its cell, sets units to microns and sources this file.

set ninst 0

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc r {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]; set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]; set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# horizontal and vertical wires, 0.4 um unless given
proc hw {layer x1 x2 y {w 0.4}} { r $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc vw {layer x y1 y2 {w 0.4}} { r $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }

# one cut of via N at (x, y); Via1 lands on the device's own Metal1
proc via {n x y} {
    r via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$n > 1} { r m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    r m[expr {$n + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# vias from Metal a up to Metal b at one point
proc stack {a b x y} { for {set n $a} {$n < $b} {incr n} { via $n $x $y } }

# TopVia1 with its Metal5 and TopMetal1 landing
proc topvia {x y} {
    r via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    r m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    r m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

proc place {device cx cy hx hy args} {
    global ninst
    set x [snap [expr {$cx - $hx}]]; set y [snap [expr {$cy - $hy}]]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device i[incr ninst] {*}$args doports 0
}

# TRANSISTORS
# A unit is one generated device of nf fingers, centred at (cx, cy). Its
# source/drain stripes alternate drain, source, ... from the left; the gate is
# strapped in Metal1 along the top and the bottom. The gate straps are widened
# here to take a Via1.

proc pitch {l} { return [expr {$l + 0.38}] }
proc unitwidth {nf l} { return [expr {$nf * [pitch $l] + 0.3}] }

proc stripes {nf l cx} {
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$cx + ($i - $nf / 2.0) * [pitch $l]}] }
    return $xs
}

proc unit {type w l nf cx cy} {
    set hx [expr {[unitwidth $nf $l] / 2.0 + ($type eq "pmos" ? 0.31 : 0)}]
    place sg13_lv_$type $cx $cy $hx [expr {$w / 2.0 + 0.37}] \
        w $w l $l nf $nf conn_gates 1 viasrc 0 viadrn 0 viagate 0
    set xs [stripes $nf $l $cx]
    if {$nf == 1} {
        set xa [expr {$cx - $l / 2.0 + 0.02}]; set xb [expr {$cx + $l / 2.0 - 0.02}]
    } else {
        set xa [lindex $xs 0]; set xb [lindex $xs end]
    }
    foreach s {1 -1} {
        r m1 $xa [expr {$cy + $s * ($w / 2.0 + 0.14)}] $xb [expr {$cy + $s * ($w / 2.0 + 0.36)}]
    }
    return $xs
}

# Via1 from every drain stripe to the strap at yd, from every source stripe to
# ys, and from every finger's gate to the top (side 1) or bottom (side -1) strap.
proc hook {xs w cy yd ys side} {
    set i 0
    foreach x $xs {
        via 1 $x [expr {$i % 2 ? $ys : $yd}]
        incr i
    }
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set xg [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        via 1 $xg [expr {$cy + $side * ($w / 2.0 + 0.25)}]
    }
}

# A dummy: every stripe on the source strap, gate tied to the middle stripe.
proc dummy {xs w cy ys} {
    foreach x $xs { via 1 $x $ys }
    set xm [lindex $xs 1]
    r m1 [expr {$xm - 0.13}] $cy [expr {$xm + 0.13}] [expr {$cy + $w / 2.0 + 0.2}]
}

# A row of units centred on x = xc (default 0). codes: A, B or X (dummy); map:
# code -> {drain offset, gate side, source offset (default 0)}. Returns the
# stripe lists, unit by unit.
proc row {type w l nf cy codes map {dummynf 2} {xc 0}} {
    set total 0
    foreach c $codes { set total [expr {$total + [unitwidth [expr {$c eq "X" ? $dummynf : $nf}] $l] + 0.6}] }
    set x [expr {$xc - ($total - 0.6) / 2.0}]
    set all {}
    foreach c $codes {
        set n [expr {$c eq "X" ? $dummynf : $nf}]
        set uw [unitwidth $n $l]
        set xs [unit $type $w $l $n [expr {$x + $uw / 2.0}] $cy]
        if {$c eq "X"} {
            dummy $xs $w $cy $cy
        } else {
            lassign [dict get $map $c] dy side sy
            if {$sy eq ""} { set sy 0 }
            hook $xs $w $cy [expr {$cy + $dy}] [expr {$cy + $sy}] $side
        }
        lappend all $xs
        set x [expr {$x + $uw + 0.6}]
    }
    return $all
}

# first and last stripe of a row, 0.2 um out
proc left {rows} { return [expr {[lindex $rows 0 0] - 0.2}] }
proc right {rows} { return [expr {[lindex $rows end end] + 0.2}] }

# gate strap height of a unit row of finger width w
proc gy {cy w s} { return [expr {$cy + $s * ($w / 2.0 + 0.25)}] }

# taps: diffusion strip with contacts and Metal1, Via1 row onto a Metal2 strap
proc tap {kind x1 x2 y} {
    r ${kind}sd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    r ${kind}sc [expr {$x1 + 0.07}] [expr {$y - 0.23}] [expr {$x2 - 0.07}] [expr {$y + 0.23}]
    r m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 1.0}]} { via 1 $x $y }
    hw m2 $x1 $x2 $y
}
proc vtap {kind x y1 y2} {
    r ${kind}sd [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    r ${kind}sc [expr {$x - 0.23}] [expr {$y1 + 0.07}] [expr {$x + 0.23}] [expr {$y2 - 0.07}]
    r m1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# a net's vertical Metal3 with a Via2 onto each of its straps
proc trunk {x ys} {
    vw m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { via 2 $x $y }
}

# a port label on metal at (x, y)
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
