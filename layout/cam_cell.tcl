file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) cam_cell
snap internal

# CELL FRAME
# Coordinates are in um, with x = 0 on the cell's centre line and y = 0 on
# the outer edge of the VSS rail.
set width 4.14
set height 3.49
set left [expr {-$width / 2.0}]
set right [expr {$width / 2.0}]

# ROW CENTRES
set y_compare 0.97
set y_latch 2.15
set y_pmos 3.07

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Place a kit device with its channel centred on (x, y).
proc device {name type w x y} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l 0.13 nf 1 m 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# Poly contact with its cut centred on (x, y), Metal1 end caps along x or y.
proc poly_contact {x y {caps x}} {
    set cx [expr {$caps eq "x" ? 0.13 : 0.08}]
    set cy [expr {$caps eq "x" ? 0.08 : 0.13}]
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - $cx}] [expr {$y - $cy}] [expr {$x + $cx}] [expr {$y + $cy}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# DEVICES
device mpu_q sg13_lv_pmos 0.15 -0.60 $y_pmos
device mpu_qb sg13_lv_pmos 0.15 0.60 $y_pmos
device mpd_q sg13_lv_nmos 0.30 -0.255 $y_latch
device mpd_qb sg13_lv_nmos 0.30 0.255 $y_latch
device mpg_q sg13_lv_nmos 0.30 -1.275 $y_latch
device mpg_qb sg13_lv_nmos 0.30 1.275 $y_latch
device msl_qb sg13_lv_nmos 0.50 -0.765 $y_compare
device mml_qb sg13_lv_nmos 0.50 -0.255 $y_compare
device mml_q sg13_lv_nmos 0.50 0.255 $y_compare
device msl_q sg13_lv_nmos 0.50 0.765 $y_compare

# WELL AND TIES
rect nwell $left 2.61 $right 3.53
rect nsd -1.70 2.87 -1.40 3.29
rect nsc -1.63 3.00 -1.47 3.16
rect metal1 -1.63 2.95 -1.47 $height
# The substrate tie runs to the cell edge, so that it merges with the mirrored
# row's tie, and stays 0.3 um below the compare gates (pSD.j).
rect psd -0.40 0 0.40 0.39
rect psc -0.08 0.16 0.08 0.32
rect metal1 -0.08 0 0.08 0.37

# RAILS
rect metal1 $left 0 $right 0.16
rect metal1 $left [expr {$height - 0.16}] $right $height
rect metal3 $left 0 $right 0.32
rect metal3 $left 1.85 $right 2.05

# VSS COLUMN
# Joins the Metal3 VSS rails to the compare-stack source. It stays off the
# cell edge so that no bitline runs beside a supply line over the cell height.
rect metal2 -1.07 0 -0.86 2.10
rect metal1 -1.07 0.82 -0.86 1.12
via via1 -0.965 $y_compare
via via2 -0.965 0.22
via via2 -0.965 1.95

# GATE POLY
# The pull-up gates sit 0.345 um outside the pull-down gates, so each
# inverter's poly jogs between the two rows.
foreach side {-1 1} {
    set g_latch [expr {$side * 0.255}]
    set g_pmos [expr {$side * 0.60}]
    set x1 [expr {min($g_latch, $g_pmos) - 0.065}]
    set x2 [expr {max($g_latch, $g_pmos) + 0.065}]
    rect poly [expr {$g_latch - 0.065}] 2.40 [expr {$g_latch + 0.065}] 2.68
    rect poly $x1 2.55 $x2 2.68
    rect poly [expr {$g_pmos - 0.065}] 2.55 [expr {$g_pmos + 0.065}] 2.90
    rect poly [expr {$g_latch - 0.065}] 1.30 [expr {$g_latch + 0.065}] 1.90
}

# CROSS-COUPLING
poly_contact 0.255 1.44
rect metal1 -0.725 1.36 0.385 1.52
rect metal1 -0.725 1.36 -0.565 2.23
rect metal1 -1.15 2.07 -0.38 2.23
rect metal1 -0.54 2.07 -0.38 3.15
poly_contact -0.255 1.78
rect metal1 -0.385 1.70 0.61 1.86
rect metal1 0.45 1.70 0.61 2.23
rect metal1 0.38 2.07 1.15 2.23
rect metal1 0.38 2.07 0.54 3.15

# SUPPLY CONTACTS
rect metal1 -0.145 2.04 0.145 2.36
via via1 0 $y_latch
rect metal2 -0.145 1.80 0.145 2.30
via via2 0 1.95
foreach side {-1 1} {
    set x [expr {$side * 0.885}]
    rect metal1 [expr {$x - 0.08}] 2.99 [expr {$x + 0.08}] $height
    set x [expr {$side * 1.11}]
    rect metal1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] 1.15
}

# WORDLINE
foreach side {-1 1} {
    set x_gate [expr {$side * 1.275}]
    set x_via [expr {$side * 1.05}]
    poly_contact $x_gate 2.52
    rect poly [expr {$x_gate - 0.065}] 2.40 [expr {$x_gate + 0.065}] 2.52
    rect metal1 [expr {min($x_gate - 0.13, $x_via - 0.145)}] 2.41 [expr {max($x_gate + 0.13, $x_via + 0.145)}] 2.73
    via via1 $x_via 2.59
    rect metal2 [expr {$x_via - 0.145}] 2.34 [expr {$x_via + 0.145}] 2.84
    via via2 $x_via 2.59
}
rect metal3 $left 2.48 $right 2.70

# BITLINES
foreach side {-1 1} {
    set x [expr {$side * 1.55}]
    rect metal1 [expr {$x - 0.11}] 1.605 [expr {$x + 0.11}] 2.23
    via via1 $x 1.755
    rect metal2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $height
}

# SEARCHLINES
foreach side {-1 1} {
    set x_gate [expr {$side * 0.765}]
    set x_via [expr {$side * 0.55}]
    poly_contact $x_gate 0.48 y
    rect metal1 [expr {min($x_gate - 0.08, $x_via - 0.145)}] 0.35 [expr {max($x_gate + 0.08, $x_via + 0.145)}] 0.61
    via via1 $x_via 0.48
    rect metal2 [expr {$x_via - 0.10}] 0 [expr {$x_via + 0.10}] $height
}

# MATCHLINE
via via1 0 $y_compare
rect metal2 -0.145 0.72 0.145 1.22
via via2 0 $y_compare
rect metal3 $left 0.86 $right 1.08

# LABELS
proc pin {name layer x y {index 0}} {
    box $x $y $x $y
    label $name c $layer
    if {$index > 0} {port make $index}
}
pin BL metal2 -1.55 1.2 1
pin BLB metal2 1.55 1.2 2
pin WL metal3 0 2.59 3
pin SL metal2 -0.55 1.2 4
pin SLB metal2 0.55 1.2 5
pin ML metal3 1.0 0.97 6
pin VDD metal1 0 [expr {$height - 0.08}] 7
pin VSS metal1 0 0.08 8
pin Q metal1 -0.46 2.6
pin QB metal1 0.46 2.6

select top cell
puts "cam_cell [box width] x [box height]"
save cam_cell
writeall force
gds write cam_cell.gds
quit -noprompt
