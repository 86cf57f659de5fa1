file mkdir build/layout
cellname rename (UNNAMED) agolf_tgate
load agolf_tgate
units microns
source layout/draw.tcl

# Devices are placed bare: at L = 0.13 um the generator's own gate contacts are
# wider than the gate, so the unit straps of draw.tcl do not fit.
proc device {type w nf cx cy} {
    set hx [expr {($nf * 0.51 + 0.3) / 2.0 + ($type eq "pmos" ? 0.31 : 0)}]
    place sg13_lv_$type $cx $cy $hx [expr {$w / 2.0 + 0.37}] \
        w $w l 0.13 nf $nf conn_gates 1 viasrc 0 viadrn 0 viagate 0
}

# SWITCH: XMn with A on its outer stripes, XMp above it
set np 0
set pp 4.5
device nmos 2.5 2 0 $np
device pmos 2.5 1 0 $pp
foreach x {-0.51 0.51} { via 1 $x [expr {$np + 0.6}] }
via 1 0 [expr {$np - 0.6}]
via 1 -0.255 [expr {$pp + 0.6}]
via 1 0.255 [expr {$pp - 0.6}]
hw m2 -1.4 0.71 [expr {$np + 0.6}]
hw m2 -0.2 1.4 [expr {$np - 0.6}]
hw m2 -1.4 -0.055 [expr {$pp + 0.6}]
hw m2 0.055 1.4 [expr {$pp - 0.6}]
trunk -1.2 [list [expr {$np + 0.6}] [expr {$pp + 0.6}]]
trunk 1.2 [list [expr {$np - 0.6}] [expr {$pp - 0.6}]]

# ENABLE INVERTER, ENB on its left stripes
set xi 2.5
device nmos 0.3 1 $xi $np
device pmos 0.6 1 $xi $pp
r m1 1.8 [expr {$np - 0.08}] [expr {$xi - 0.125}] [expr {$np + 0.08}]
r m1 [expr {$xi + 0.125}] [expr {$np - 0.08}] 3.2 [expr {$np + 0.08}]
r m1 1.8 [expr {$pp - 0.23}] [expr {$xi - 0.125}] [expr {$pp + 0.23}]
r m1 [expr {$xi + 0.125}] [expr {$pp - 0.23}] 3.2 [expr {$pp + 0.23}]
r m1 1.8 [expr {$np - 0.08}] 2.0 6.3
r m1 1.75 5.9 2.05 6.3
r m1 3.0 -2.3 3.2 [expr {$np + 0.08}]
r m1 3.0 [expr {$pp - 0.23}] 3.2 7.2

# ENABLE: both inverter gates joined in Metal1, XMn's bottom gate on Metal2
r m1 2.42 [expr {$np + 0.29}] 2.58 [expr {$pp - 0.44}]
r m1 2.35 -1.75 2.65 [expr {$np - 0.29}]
r m1 -0.3 -1.75 0.3 -1.39
via 1 0 -1.57
via 1 $xi -1.57
hw m2 -0.2 2.7 -1.57

# Unused gate contacts are widened to the Metal1 minimum area.
r m1 -0.255 [expr {$pp - 1.65}] 0.255 [expr {$pp - 1.39}]
r m1 [expr {$xi - 0.255}] [expr {$pp + 0.44}] [expr {$xi + 0.255}] [expr {$pp + 0.7}]

# ENB to XMp's top gate
r m1 -0.255 5.89 0.255 6.25
via 1 0 6.07
via 1 1.9 6.07
hw m2 -0.2 2.1 6.07

# TAPS AND WELL
tap p -1.8 3.6 -2.6
tap n -1.8 3.6 7.2
r nwell -2.3 2.5 4.1 7.9

# PORTS
pin A metal3 -1.2 3
pin B metal3 1.2 1.5
pin EN metal2 1.0 -1.57
pin VDD metal2 0.5 7.2
pin VSS metal2 0.5 -2.6

gds write build/layout/agolf_tgate.gds
quit -noprompt
