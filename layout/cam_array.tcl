cd build/layout
file delete -force cam_array.mag
load cam_cell
load cam_array
snap internal

# PITCH
set width 4.14
set height 3.49
set entries 16
set bits 16

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Row e in array coordinates of a height y measured in the cell.
proc row_y {e y} {
    global height
    if {$e % 2 == 0} {
        return [expr {$e * $height + $y}]
    }
    return [expr {($e + 1) * $height - $y}]
}

# CELLS
# Entry e is row e from the bottom and bit b is column b from the left. Odd
# rows are mirrored, so each row pair shares its VDD rail and NWell, and
# neighbouring pairs share their VSS rails and substrate ties.
for {set e 0} {$e < $entries} {incr e} {
    for {set b 0} {$b < $bits} {incr b} {
        set x [expr {($b + 0.5) * $width}]
        if {$e % 2 == 0} {
            getcell cam_cell child 0 0 parent $x [expr {$e * $height}]
        } else {
            getcell cam_cell v child 0 0 parent $x [expr {($e + 1) * $height}]
        }
        identify xcell_${e}_${b}
    }
}
select clear

# SUPPLY STRAPS
# Each row pair's VDD rail is joined to a Metal4 strap in every column. The
# via stack sits on the shared rail, where Metal2 and Metal3 are free between
# the mirrored wordline stubs. A second Metal4 strap joins the Metal3 VSS
# rails, which lie on every other row boundary.
set top [expr {$entries * $height}]
for {set b 0} {$b < $bits} {incr b} {
    set x [expr {$b * $width + 1.02}]
    rect metal4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $top
    for {set e 1} {$e < $entries} {incr e 2} {
        set y [expr {$e * $height}]
        via via1 $x $y
        rect metal2 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
        via via2 $x $y
        rect metal3 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
        via via3 $x $y
    }

    set x [expr {$b * $width + 3.12}]
    rect metal4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $top
    for {set e 0} {$e <= $entries} {incr e 2} {
        set y [expr {$e * $height}]
        if {$e == 0} {set y 0.16}
        if {$e == $entries} {set y [expr {$top - 0.16}]}
        via via3 $x $y
    }
}

# LABELS
# Each port label sits on a small piece of its own metal drawn in this cell.
proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    box $x $y $x $y
    label $name c $layer
    port make $index
}
set index 1
for {set e 0} {$e < $entries} {incr e} {
    pin wl$e metal3 0.3 [row_y $e 2.59] $index
    incr index
}
for {set e 0} {$e < $entries} {incr e} {
    pin ml$e metal3 0.3 [row_y $e 0.97] $index
    incr index
}
foreach {prefix offset} {bl -1.55 blb 1.55 sl -0.55 slb 0.55} {
    for {set b 0} {$b < $bits} {incr b} {
        pin $prefix$b metal2 [expr {($b + 0.5) * $width + $offset}] 1.2 $index
        incr index
    }
}
pin vdd metal4 1.02 [expr {$height * 0.5}] $index
incr index
pin vss metal1 [expr {0.5 * $width}] 0.08 $index

select top cell
puts "cam_array [box width] x [box height]"
save cam_array
writeall force cam_array
gds write cam_array.gds
quit -noprompt
