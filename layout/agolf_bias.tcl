file mkdir build/layout
cellname rename (UNNAMED) agolf_bias
load agolf_bias
units microns
source layout/draw.tcl

# a Metal2 strap over a unit's stripes, or from x1 to x2
proc seg {xs y {x1 ""} {x2 ""}} {
    if {$x1 eq ""} { set x1 [expr {[lindex $xs 0] - 0.2}] }
    if {$x2 eq ""} { set x2 [expr {[lindex $xs end] + 0.2}] }
    hw m2 $x1 $x2 $y
}

# TRUNKS (Metal3, vertical)
set xt(nb) 0;      set xt(ncas) 0
set xt(no1) -3.66; set xt(no2) 3.66
set xt(pb) 9.5;    set xt(nx) 27.11
set xt(VSSL) -12;  set xt(VSSR) 14
set xt(VDD) -14.47

# CORE AND OUTPUT MIRRORS, L = 2 um (A = XMn1, B = XMn2, C = XMo1, D = XMo2)
# XMn1 sits at the centre of XMn2's four units, the output copies at the ends.
# Sources on VSS at the row centre, XMn2's on nr below it.
set n2 -10
set rows [row nmos 4 2 2 $n2 {X C B B A B B D X} {A {0.65 -1} B {1.3 -1 -0.9} C {0.65 -1} D {0.65 -1}}]
lassign $rows dl o1 b1 b2 mn1 b3 b4 o2 dr
set su2 [unit nmos 4 2 1 $xt(nx) $n2]
hook $su2 4 $n2 [expr {$n2 + 0.65}] $n2 -1
seg $dl $n2 {} [expr {[lindex $su2 end] + 0.2}]
seg $dl [gy $n2 4 -1] {} [expr {[lindex $su2 end] + 0.2}]
seg $b1 [expr {$n2 + 1.3}] {} [expr {[lindex $b4 end] + 0.2}]
seg $b1 [expr {$n2 - 0.9}] -31.18 [expr {[lindex $b4 end] + 0.2}]
seg $o1 [expr {$n2 + 0.65}] {} [expr {$xt(no1) + 0.2}]
seg $mn1 [expr {$n2 + 0.65}]
seg $o2 [expr {$n2 + 0.65}] [expr {$xt(no2) - 0.2}]
seg $su2 [expr {$n2 + 0.65}]

# CASCODES, L = 1 um (A = XMn1c, C = XMoc1, D = XMoc2)
set n1 -3.5
set rows [row nmos 4 1 2 $n1 {X C A D X} {A {0.9 1 -0.9} C {0.9 1 -0.9} D {0.9 1 -0.9}}]
lassign $rows cl oc1 mn1c oc2 cr
foreach xs [list $oc1 $mn1c $oc2] {
    seg $xs [expr {$n1 + 0.9}]
    seg $xs [expr {$n1 - 0.9}]
}
seg $cl $n1
seg $cr $n1
seg $cl [gy $n1 4 1] {} [expr {[lindex $cr end] + 0.2}]

# KICK XMsu3, right of the cascodes
set xk 12
set su3 [unit nmos 0.5 1 1 $xk $n1]
foreach x $su3 { via 1 $x $n1 }
r m1 [expr {$xk - 0.2}] [expr {$n1 + 0.4}] [expr {$xk + 0.2}] [expr {$n1 + 1.4}]
via 1 $xk [expr {$n1 + 1.2}]
hw m2 [expr {$xt(pb) - 0.2}] [expr {$xk - 0.49}] $n1
hw m2 [expr {$xk + 0.49}] [expr {$xt(VSSR) + 0.2}] $n1
hw m2 [expr {$xk - 0.2}] [expr {$xt(nx) + 0.2}] [expr {$n1 + 1.2}]

# MIRROR PMOS, interdigitated (A = XMp2, B = XMp1)
set p1 4.5
set rows [row pmos 4 2 1 $p1 {X A B B A X} {A {0.9 1} B {-0.9 1}}]
seg [lindex $rows 0] $p1 [expr {$xt(VDD) - 0.2}] [right $rows]
seg [lindex $rows 0] [expr {$p1 + 0.9}] {} [expr {$xt(pb) + 0.2}]
seg [lindex $rows 0] [expr {$p1 - 0.9}] {} [right $rows]
seg [lindex $rows 0] [gy $p1 4 1] {} [expr {$xt(pb) + 0.2}]

# START-UP PULL-UP XMsu1, 40 um long, gate on VSS
# Its stripes are too short for a Via1, so each is led out in Metal1 to one.
set ps 9
set xs [unit pmos 0.3 40 1 [expr {$xt(nx) - 20.79}] $ps]
foreach x $xs s {-1 1} {
    r m1 $x [expr {$ps - 0.08}] [expr {$x + $s * 0.75}] [expr {$ps + 0.08}]
    r m1 [expr {$x + $s * 0.45}] [expr {$ps - 0.15}] [expr {$x + $s * 0.75}] [expr {$ps + 0.15}]
    via 1 [expr {$x + $s * 0.6}] $ps
}
via 1 $xt(VSSL) [gy $ps 0.3 -1]

# TAPS AND WELL
tap p -33 30 -16.5
tap p -14 30 0.5
tap n -15.2 28.2 11
r nwell -15.8 1.9 28.8 11.8

# RESISTOR: three unit bars of XRb in series, nr at the first bar's top
set xr -29.5
set l 9.82
place rppd $xr $n2 1.98 [expr {$l / 2.0 + 0.43}] w 1 l $l nx 3 guard 0 bar 0 vias 0
set ytop [expr {$n2 + $l / 2.0}]
set ybot [expr {$n2 - $l / 2.0}]
set bars {}
foreach i {-1 0 1} {
    set x [expr {$xr + $i * 1.48}]
    lappend bars $x
    r m1 [expr {$x - 0.48}] [expr {$ytop + 0.18}] [expr {$x + 0.48}] [expr {$ytop + 0.40}]
    r m1 [expr {$x - 0.48}] [expr {$ybot - 0.18}] [expr {$x + 0.48}] [expr {$ybot - 0.40}]
}
lassign $bars r0 r1 r2
r m1 $r0 [expr {$ybot - 0.40}] $r1 [expr {$ybot - 0.18}]
r m1 $r1 [expr {$ytop + 0.18}] $r2 [expr {$ytop + 0.40}]
r m1 [expr {$r2 - 0.23}] -16.5 [expr {$r2 + 0.23}] [expr {$ybot - 0.18}]
stack 1 3 $r0 [expr {$ytop + 0.29}]
trunk $r0 [list [expr {$ytop + 0.29}] [expr {$n2 - 0.9}]]

# TRUNKS
trunk $xt(nb) [list [gy $n2 4 -1] [expr {$n2 + 0.65}] [expr {$n1 - 0.9}]]
trunk $xt(ncas) [list [expr {$n1 + 0.9}] [gy $n1 4 1] [expr {$p1 - 0.9}]]
trunk $xt(no1) [list [expr {$n2 + 0.65}] [expr {$n1 - 0.9}]]
trunk $xt(no2) [list [expr {$n2 + 0.65}] [expr {$n1 - 0.9}]]
trunk $xt(pb) [list [expr {$n2 + 1.3}] $n1 [expr {$p1 + 0.9}] [gy $p1 4 1]]
trunk $xt(nx) [list [expr {$n2 + 0.65}] [expr {$n1 + 1.2}] $ps]
trunk $xt(VDD) [list $p1 $ps 11]
trunk $xt(VSSL) [list -16.5 $n2 0.5 [gy $ps 0.3 -1]]
trunk $xt(VSSR) [list -16.5 $n2 $n1 0.5]
foreach x {-7.32 7.32} { trunk $x [list $n2 $n1] }

# PORTS AND LABELLED NETS
pin VDD metal2 0 11
pin VSS metal2 0 -16.5
pin IB1 metal2 $xt(no1) [expr {$n1 + 0.9}]
pin IB2 metal2 $xt(no2) [expr {$n1 + 0.9}]
foreach {net layer x y} [list nb metal3 $xt(nb) -7 ncas metal3 $xt(ncas) 2 pb metal3 $xt(pb) -6 \
        nr metal2 -20 [expr {$n2 - 0.9}] nx metal3 $xt(nx) -6] {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

gds write build/layout/agolf_bias.gds
quit -noprompt
