file mkdir build/layout
cellname rename (UNNAMED) agolf_opamp
load agolf_opamp
units microns
source layout/draw.tcl

# TRUNKS (Metal3, vertical)
# The P half of every pair lies at x < 0, the N half mirrored at x > 0.
set xt(OUTP) -2;   set xt(OUTN) 2
set xt(X1P) -4;    set xt(X1N) 4
set xt(INP) -6;    set xt(INN) 6
set xt(TAIL) 13
set xt(CMC) -12;   set xt(EAD) -16
set xt(EAT) -21.12
set xt(IBIAS) 10;  set xt(LCS) 27
set xt(VS1) 17.5;  set xt(LCG) 20
set xt(VDD) 40;    set xt(VSS) 34

# SECOND-STAGE LOADS, two rows in a checkerboard (A = XMp2p, B = XMp2n)
tap n -42.5 42.5 -0.7
set map {A {2 1} B {-2 1}}
foreach {name cy codes} {p2a -5.75 {A B A B A B A B A B A B A} p2b -15.65 {B A B A B A B A B A B A B}} {
    set rows [row pmos 8 1 4 $cy $codes $map]
    hw m2 [left $rows] [right $rows] [gy $cy 8 1]
    hw m2 [left $rows] [right $rows] [expr {$cy + 2}]
    hw m2 [left $rows] [right $rows] [expr {$cy - 2}]
    hw m2 [left $rows] [right $rows] $cy
    set p2($name) $cy
}

# XMpb: one finger past the upper row's left end and one past the lower row's
# right end, so its centroid is the loads'. The outer stripe is the drain,
# hooked up to the IBIAS gate strap.
foreach {name side} {p2a -1 p2b 1} {
    set cy $p2($name)
    set xs [unit pmos 8 1 1 [expr {$side * ([right $rows] + 0.55 + [unitwidth 1 1] / 2.0)}] $cy]
    if {$side < 0} {
        hook $xs 8 $cy [expr {$cy + 2}] $cy 1
        lassign $xs drain source
    } else {
        hook $xs 8 $cy $cy [expr {$cy + 2}] 1
        lassign $xs source drain
    }
    set xr [expr {$side * [right $rows]}]
    hw m2 $xr [expr {$drain + 0.2 * $side}] [gy $cy 8 1]
    hw m2 $xr [expr {$source + 0.2 * $side}] $cy
    vw m2 $drain [expr {$cy + 2}] [gy $cy 8 1]
}

# BIAS ROW: XMeat and XMtail, sources on one strap at the row centre
set cy -26.45
set xs [unit pmos 8 1 4 -21.12 $cy];   hook $xs 8 $cy [expr {$cy + 2}] $cy 1
set eat $xs
set xs [unit pmos 8 1 24 0 $cy];       hook $xs 8 $cy [expr {$cy + 2}] $cy 1
set tail $xs
hw m2 -40.2 40.2 $cy
hw m2 [expr {[lindex $eat 0] - 0.2}] [expr {[lindex $tail end] + 0.2}] [gy $cy 8 1]
foreach xs [list $eat $tail] {
    hw m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$cy + 2}]
}
set sgl $cy
tap n -42.5 42.5 -33.1
r nwell -44.5 -34.0 44.5 0.2

# INPUT PAIR (A = XMinp, B = XMinn), dummies at the row ends, an n ring (TAIL)
# inside its well and a p ring (VSS) round it
set map {A {2.5 1} B {-2.5 -1}}
foreach {name cy codes} {ina -43.45 {X A B A B A B A B A B X} inb -55.35 {X B A B A B A B A B A X}} {
    set rows [row pmos 10 0.7 4 $cy $codes $map]
    foreach y [list [gy $cy 10 1] [gy $cy 10 -1] [expr {$cy + 2.5}] [expr {$cy - 2.5}] $cy] {
        hw m2 [left $rows] [right $rows] $y
    }
    set in($name) $cy
}
set xr [expr {[right $rows] + 1.3}]
tap n [expr {-$xr - 0.3}] [expr {$xr + 0.3}] -37.4
tap n [expr {-$xr - 0.3}] [expr {$xr + 0.3}] -61.4
vtap n [expr {-$xr}] -61.7 -37.1
vtap n $xr -61.7 -37.1
r nwell [expr {-$xr - 0.9}] -62.3 [expr {$xr + 0.9}] -36.5
set xg [expr {$xr + 1.85}]
tap p [expr {-$xg - 0.3}] [expr {$xg + 0.3}] -35.25
tap p [expr {-$xg - 0.3}] [expr {$xg + 0.3}] -63.4
vtap p [expr {-$xg}] -63.7 -34.95
vtap p $xg -63.7 -34.95
foreach y {-35.25 -63.4} {
    hw m2 -$xt(VSS) [expr {-$xg - 0.3}] $y
    hw m2 [expr {$xg + 0.3}] $xt(VSS) $y
}

# ERROR AMPLIFIER PAIR (A = XMeai, B = XMear) in its own well
set cy -71.55
set rows [row pmos 10 1 2 $cy {A B B A} {A {2.5 1} B {-2.5 -1}}]
set xe [expr {[right $rows] + 1.0}]
hw m2 [left $rows] [right $rows] [gy $cy 10 1]
hw m2 [left $rows] [right $rows] [gy $cy 10 -1]
hw m2 [expr {$xt(EAD) - 0.2}] [right $rows] [expr {$cy + 2.5}]
hw m2 [expr {$xt(CMC) - 0.2}] [right $rows] [expr {$cy - 2.5}]
hw m2 [expr {$xt(EAT) - 0.2}] [right $rows] $cy
tap n [expr {-$xe}] $xe -65.4
hw m2 [expr {$xt(EAT) - 0.2}] [expr {-$xe}] -65.4
r nwell [expr {-$xe - 0.6}] -77.6 [expr {$xe + 0.6}] -64.5
set ea $cy

# FIRST-STAGE LOADS (A = XMl1p, B = XMl1n), two rows in a checkerboard, sources
# on VS1. The cross-coupled pair sits at the upper row's ends, 1 um off the row
# centre so that its gate strap clears the drain strap of its own side.
tap p -40 40 -80.1
set map {A {2.5 1} B {-2.5 1}}
foreach {name cy codes} {la -86.15 {A B B A A B B A A B B A} lb -98.05 {B A A B B A A B B A A B}} {
    set rows [row nmos 10 4 1 $cy $codes $map]
    foreach y [list [gy $cy 10 1] [expr {$cy + 2.5}] [expr {$cy - 2.5}] $cy] {
        hw m2 [left $rows] [right $rows] $y
    }
    set ld($name) $cy
}
set cy $ld(la)
set xc [expr {[right $rows] + 1.5 + [unitwidth 1 4] / 2.0}]
set xs [unit nmos 5.1 4 1 [expr {-$xc}] [expr {$cy + 1}]]
hook $xs 5.1 [expr {$cy + 1}] [expr {$cy + 2.5}] $cy 1
hw m2 [expr {[lindex $xs 0] - 0.2}] [left $rows] [expr {$cy + 2.5}]
hw m2 [expr {-$xc - 0.2}] [expr {$xt(X1N) + 0.2}] [expr {$cy + 3.75}]
set xs [unit nmos 5.1 4 1 $xc [expr {$cy - 1}]]
hook $xs 5.1 [expr {$cy - 1}] $cy [expr {$cy - 2.5}] -1
hw m2 [right $rows] [expr {[lindex $xs end] + 0.2}] [expr {$cy - 2.5}]
hw m2 [expr {$xt(X1P) - 0.2}] [expr {$xc + 0.2}] [expr {$cy - 3.75}]
hw m2 [expr {-$xc - 2.5}] [expr {$xc + 2.5}] $cy

# DRIVERS (A = XMd2p, B = XMd2n), CMFB DEVICES (A = XMc2p, B = XMc2n) and XMr1
# in one row, XMead and XMeao at its left
set cy -109.45
set rows [row nmos 9 0.5 3 $cy {A B B A} {A {2 1} B {-2 -1}}]
hw m2 [left $rows] [right $rows] [gy $cy 9 1]
hw m2 [left $rows] [right $rows] [gy $cy 9 -1]
set xcc [expr {[right $rows] + 0.55 + (4 * [unitwidth 1 1] + 1.8) / 2.0}]
set cmfb [row nmos 6 1 1 $cy {A B B A} {A {2 1} B {-2 1}} 2 $xcc]
hw m2 [left $rows] [right $cmfb] [expr {$cy + 2}]
hw m2 [left $rows] [right $cmfb] [expr {$cy - 2}]
hw m2 [expr {$xt(CMC) - 0.2}] [right $cmfb] [gy $cy 6 1]
hw m2 -34.2 34.2 $cy

# XMr1: five driver fingers past the CMFB devices
set xs [unit nmos 9 0.5 5 [expr {[right $cmfb] + 0.55 + [unitwidth 5 0.5] / 2.0}] $cy]
hook $xs 9 $cy [expr {$cy + 2}] $cy 1
hw m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$cy + 2}]
hw m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] [gy $cy 9 1]

# XMead and XMeao
set xs [unit nmos 2.5 1 1 $xt(EAD) $cy];  hook $xs 2.5 $cy [expr {$cy + 0.8}] $cy 1
set ead $xs
hw m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$cy + 0.8}]
set xs [unit nmos 2.5 1 1 $xt(CMC) $cy];  hook $xs 2.5 $cy [expr {$cy + 0.8}] $cy 1
hw m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$cy + 0.8}]
hw m2 [expr {[lindex $ead 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] [gy $cy 2.5 1]
set drv $cy
tap p -40 40 -115.3

# TRUNKS: each net's vertical Metal3 with a Via2 onto each of its straps
foreach {net side} {OUTP 1 OUTN -1} {
    trunk $xt($net) [list [expr {$p2(p2a) + 2 * $side}] [expr {$p2(p2b) + 2 * $side}] \
        [expr {$drv + 2 * $side}] -119]
}
trunk $xt(X1P) [list [expr {$in(ina) + 2.5}] [expr {$in(inb) + 2.5}] [expr {$ld(la) + 2.5}] \
    [expr {$ld(lb) + 2.5}] [expr {$ld(la) - 3.75}] [gy $drv 9 1] -118]
trunk $xt(X1N) [list [expr {$in(ina) - 2.5}] [expr {$in(inb) - 2.5}] [expr {$ld(la) - 2.5}] \
    [expr {$ld(lb) - 2.5}] [expr {$ld(la) + 3.75}] [gy $drv 9 -1] -118]
trunk $xt(INP) [list [gy $in(ina) 10 1] [gy $in(inb) 10 1]]
trunk $xt(INN) [list [gy $in(ina) 10 -1] [gy $in(inb) 10 -1]]
foreach x [list -$xt(TAIL) $xt(TAIL)] {
    trunk $x [list [expr {$sgl + 2}] -37.4 $in(ina) $in(inb) -61.4]
}
trunk $xt(EAT) [list [expr {$sgl + 2}] -65.4 $ea]
trunk $xt(EAD) [list [expr {$ea + 2.5}] [expr {$drv + 0.8}] [gy $drv 2.5 1]]
trunk $xt(CMC) [list [expr {$ea - 2.5}] [gy $drv 6 1] [expr {$drv + 0.8}]]
trunk $xt(IBIAS) [list [gy $p2(p2a) 8 1] [gy $p2(p2b) 8 1] [gy $sgl 8 1]]
trunk $xt(VS1) [list $ld(la) $ld(lb) [expr {$drv + 2}]]
trunk $xt(LCG) [list [gy $ld(la) 10 1] [gy $ld(lb) 10 1] [gy $drv 9 1]]
trunk $xt(LCS) [list -117 -102]
trunk 0 [list -0.7 $p2(p2a) $p2(p2b) $sgl]   ;# VDD down the middle too
foreach s {-1 1} {
    trunk [expr {$s * $xt(VDD)}] [list -0.7 $p2(p2a) $p2(p2b) $sgl -33.1]
    trunk [expr {$s * $xt(VSS)}] [list -35.25 -63.4 -80.1 $drv -115.3]
}

# RESISTORS, bars hanging from y = -123, P half mirrored into the N half
# Each bar's heads get widened Metal1; series links are Metal1 between heads.
set ytop -123.0
proc bars {nx l xc} {
    global ytop
    set cy [expr {$ytop - $l / 2.0}]
    set hx [expr {($nx - 1) * 0.49 + 0.25}]
    place rppd $xc $cy $hx [expr {$l / 2.0 + 0.43}] w 0.5 l $l nx $nx guard 0 bar 0 vias 0
    set ybot [expr {$ytop - $l}]
    set xs {}
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$xc + ($i - ($nx - 1) / 2.0) * 0.98}]
        lappend xs $x
        r m1 [expr {$x - 0.23}] [expr {$ytop + 0.18}] [expr {$x + 0.23}] [expr {$ytop + 0.40}]
        r m1 [expr {$x - 0.23}] [expr {$ybot - 0.18}] [expr {$x + 0.23}] [expr {$ybot - 0.40}]
    }
    for {set i 0} {$i < $nx - 1} {incr i} {
        set y [expr {$i % 2 ? $ytop + 0.18 : $ybot - 0.40}]
        r m1 [expr {[lindex $xs $i] - 0.23}] $y [expr {[lindex $xs [expr {$i + 1}]] + 0.23}] [expr {$y + 0.22}]
    }
    return $xs
}
set yhead [expr {$ytop + 0.29}]
proc riser {x y} {
    global yhead
    stack 1 3 $x $yhead
    trunk $x [list $yhead $y]
}
foreach s {-1 1} {
    set rav [bars 4 48.5 [expr {$s * 3.72}]]
    set rc1 [bars 20 48.6 [expr {$s * 17.0}]]
    if {$s > 0} { set rav [lreverse $rav]; set rc1 [lreverse $rc1] }
    set xo [lindex $rav 0];  riser $xo -119; hw m2 $xo [expr {$s * -$xt(OUTP)}] -119
    set xx [lindex $rc1 0];  riser $xx -118; hw m2 $xx [expr {$s * -$xt(X1P)}] -118
    set xl [lindex $rc1 end]; riser $xl -117
    set xcms [lindex $rav end]
}
r m1 -$xcms [expr {$ytop + 0.18}] $xcms [expr {$ytop + 0.40}]
hw m2 -$xl $xt(LCS) -117
stack 1 3 0 $yhead
trunk 0 [list $yhead -77.7]
via 3 0 -77.7

# CAPACITORS in a column on each side
proc cap {w cx cy} { place cap_cmim $cx $cy [expr {$w / 2.0 + 0.6}] [expr {$w / 2.0 + 0.6}] w $w l $w }
foreach s {-1 1} {
    set xc [expr {68 * $s}]
    cap 28 [expr {67.575 * $s}] -15.45
    cap 28 [expr {67.575 * $s}] -47.65
    cap 22 $xc -77.7
    cap 10 $xc -97.9

    # Miller: bottom plates (output) on a Metal5 strap, top plates (Z) joined
    r m5 [expr {$s * 52.975}] -16.025 [expr {$s * 50}] -14.025
    r m5 [expr {$s * 52.975}] -49.075 [expr {$s * 50}] -47.075
    r m5 [expr {$s * 51}] -14.025 [expr {$s * 50}] -73
    r m6 [expr {$s * 60}] -34.35 [expr {$s * 76}] -28.75
    stack 3 5 [expr {$s * 50.5}] -31.55
    hw m4 [expr {$s * 50.5}] [expr {-$s * $xt(OUTP)}] -31.55
    via 3 [expr {-$s * $xt(OUTP)}] -31.55

    # nulling resistor: Z on top through TopVia1, X1 below
    set xz [expr {$s * 47.5}]
    place rppd $xz -42.04 1.0 5.18 w 2 l 9.5 guard 0 bar 0 vias 0
    r m1 [expr {$xz - 0.98}] -37.11 [expr {$xz + 0.98}] -36.89
    r m1 [expr {$xz - 0.98}] -47.19 [expr {$xz + 0.98}] -46.97
    r m6 [expr {$s * 54.5}] -38 [expr {$s * 46.5}] -36
    topvia $xz -37
    stack 1 5 $xz -37
    stack 1 4 $xz -47.08
    hw m4 $xz [expr {-$s * $xt(X1P)}] -47.08
    via 3 [expr {-$s * $xt(X1P)}] -47.08

    # averaging: top plate (output) onto the Metal5 strap, bottom plate (CMS) to the bus
    r m6 [expr {$s * 58}] -73 [expr {$s * 49.5}] -71
    topvia [expr {$s * 50.5}] -72
    r m5 [expr {$s * 57}] -78.7 [expr {$s * 53.5}] -76.7
    via 4 [expr {$s * 54}] -77.7

    # feed-forward: top plate (X1) to the X1 trunk, bottom plate (LCS) to the bus
    r m6 [expr {$s * 64}] -96 [expr {$s * 46.5}] -94
    topvia $xz -95
    stack 3 5 $xz -95
    hw m4 $xz [expr {-$s * $xt(X1P)}] -95
    via 3 [expr {-$s * $xt(X1P)}] -95
    r m5 [expr {$s * 63}] -103 [expr {$s * 53.5}] -101
    via 4 [expr {$s * 54}] -102
}
hw m4 -54 54 -77.7
hw m4 -54 54 -102
via 3 $xt(LCS) -102

# PORTS
pin VDD metal2 0 -0.7
pin VSS metal2 0 -115.3
pin INP metal3 $xt(INP) -44
pin INN metal3 $xt(INN) -55
pin OUTP metal3 $xt(OUTP) -10
pin OUTN metal3 $xt(OUTN) -10
pin VCM metal2 0 [gy $ea 10 -1]
pin IBIAS metal2 -10 [gy $sgl 8 1]
pin CMS metal4 -30 -77.7
pin CMI metal2 0 [gy $ea 10 1]
pin CMC metal3 $xt(CMC) -90
pin LCS metal4 -30 -102
pin LCG metal2 0 [gy $ld(la) 10 1]

gds write build/layout/agolf_opamp.gds
quit -noprompt
