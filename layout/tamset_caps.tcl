cd build/layout

# load would read back the cell that the last run saved
file delete -force tamset_caps.mag
load tamset_caps

# grid of unit centres, column 0 on the left and row 0 at the top
set pitch 21.66
proc centre {col row} {
    list [expr {$col * $::pitch}] [expr {(4 - $row) * $::pitch}]
}
set x1 $pitch
set x2 [expr {2 * $pitch}]
set x4 [expr {4 * $pitch}]
set y0 [expr {4 * $pitch}]
set y1 [expr {3 * $pitch}]
set y2 [expr {2 * $pitch}]
set y3 $pitch
set width [expr {5 * $pitch}]
set height [expr {4 * $pitch}]

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# the tn side is the tp side turned by 180 degrees about the array centre
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$::width - $x2}] [expr {$::height - $y2}] [expr {$::width - $x1}] [expr {$::height - $y1}]
}

# units
# the generator draws the capm 0.2 um inside the bottom plate on three sides and puts the
# plate's end contact on the right, 1.66 um out. each unit is turned so that its contact
# faces no channel that carries the other side's top plate.
# name, column, row, side of the end contact, height of the bottom plate stub above the centre
set units {
    c1p1 1 1 left 0
    c1p2 4 2 up 1.5
    c1p3 1 3 up 8.7
    c2p1 2 2 right -6
    c1n1 4 3 right 0
    c1n2 1 2 down -1.5
    c1n3 4 1 down -8.7
    c2n1 3 2 left 6
}
set placed [dict create]
foreach {name col row side level} $units {
    dict set placed $name [list $col $row $side $level]
}

# every other site holds a dummy
proc unit_at {col row} {
    dict for {name where} $::placed {
        if {[lindex $where 0] == $col && [lindex $where 1] == $row} {return $name}
    }
    return ""
}
set count 0
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 6} {incr col} {
        if {[unit_at $col $row] eq ""} {
            incr count
            dict set placed dum$count [list $col $row [expr {$col >= 3 ? "left" : "right"}] 0]
        }
    }
}

# magic keeps the lower left corner of a cell's bounding box when it turns the cell
set turn [dict create right 0 down 90 left 180 up 270]
set corner [dict create right {8.03 8.03} down {8.03 9.49} left {9.49 8.03} up {8.03 8.03}]
dict for {name where} $placed {
    lassign $where col row side
    lassign [centre $col $row] x y
    lassign [dict get $corner $side] dx dy
    set left [format %.3fum [expr {$x - $dx}]]
    set bottom [format %.3fum [expr {$y - $dy}]]
    box $left $bottom $left $bottom
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 15.66 l 15.66
    if {[dict get $turn $side]} {
        select cell $name
        clockwise [dict get $turn $side]
    }
    select clear
}

# bottom plate spines on metal2, under the array
set spine [dict create b1p 8.7 b2p [expr {2 * $pitch + 8.7}] \
    b1n [expr {5 * $pitch - 8.7}] b2n [expr {3 * $pitch - 8.7}]]
pair metal2 8.2 [expr {$y3 - 0.5}] 9.2 [expr {$y1 + 0.5}]
pair metal2 -8.03 [expr {$y2 + 1}] 9.2 [expr {$y2 + 2}]
pair metal2 [expr {$x2 + 8.2}] -8.03 [expr {$x2 + 9.2}] [expr {$y2 - 4.3}]

# bottom plate taps
# each unit joins its net through vias in its end contact strip and a metal2 stub to the
# net's spine, at a height of its own so that no two stubs cross.
proc tap {unit net} {
    lassign [dict get $::placed $unit] col row side level
    lassign [centre $col $row] x y
    set level [expr {$y + $level}]
    set target [dict get $::spine $net]
    switch $side {
        right {lassign [list [expr {$x + 8.7}] $level 0.3 1.5] vx vy hw hh}
        left {lassign [list [expr {$x - 8.7}] $level 0.3 1.5] vx vy hw hh}
        up {lassign [list $x [expr {$y + 8.7}] 1.5 0.3] vx vy hw hh}
        down {lassign [list $x [expr {$y - 8.7}] 1.5 0.3] vx vy hw hh}
    }
    rect metal2 [expr {$vx - $hw - 0.2}] [expr {$vy - $hh - 0.2}] [expr {$vx + $hw + 0.2}] [expr {$vy + $hh + 0.2}]
    rect metal2 [expr {$vx - 0.5}] [expr {min($vy, $level) - 0.5}] [expr {$vx + 0.5}] [expr {max($vy, $level) + 0.5}]
    rect metal2 [expr {min($vx, $target) - 0.5}] [expr {$level - 0.5}] \
        [expr {max($vx, $target) + 0.5}] [expr {$level + 0.5}]
    rect via2 [expr {$vx - $hw}] [expr {$vy - $hh}] [expr {$vx + $hw}] [expr {$vy + $hh}]
}
foreach {unit net} {
    c1p1 b1p  c1p2 b1p  c1p3 b1p  c2p1 b2p
    c1n1 b1n  c1n2 b1n  c1n3 b1n  c2n1 b2n
} {
    tap $unit $net
}

# top plates on metal4 in the channels
# a trunk left of c2p1 joins c1p1, c2p1 and c1p3 and runs up to the port. c1p2 has tn units
# on three sides, so it comes round through the channel under the top row.
set h1 [expr {3.5 * $pitch}]
pair metal4 [expr {$x1 + 11.06}] [expr {$y3 - 0.5}] [expr {$x1 + 12.06}] [expr {$y0 + 8.03}]
pair metal4 [expr {$x1 + 7.0}] [expr {$y1 - 0.5}] [expr {$x1 + 12.06}] [expr {$y1 + 0.5}]
pair metal4 [expr {$x1 + 7.0}] [expr {$y3 - 0.5}] [expr {$x1 + 12.06}] [expr {$y3 + 0.5}]
pair metal4 [expr {$x1 + 11.06}] [expr {$y2 - 0.5}] [expr {$x2 - 7.0}] [expr {$y2 + 0.5}]
pair metal4 [expr {$x1 + 11.06}] [expr {$h1 - 0.5}] [expr {$x4 + 11.33}] [expr {$h1 + 0.5}]
pair metal4 [expr {$x4 + 10.33}] [expr {$y2 - 0.5}] [expr {$x4 + 11.33}] [expr {$h1 + 0.5}]
pair metal4 [expr {$x4 + 7.0}] [expr {$y2 - 0.5}] [expr {$x4 + 11.33}] [expr {$y2 + 0.5}]

# dummies
# each dummy's top plate is tied to its end contact on metal4, and the bottom plates are
# joined on metal3 into the ring, with the inner four tied to the ring.
proc edges {col row} {
    lassign [centre $col $row] x y
    if {[lindex [dict get $::placed [unit_at $col $row]] 2] eq "left"} {
        list [expr {$x - 9.49}] [expr {$x + 8.03}]
    } else {
        list [expr {$x - 8.03}] [expr {$x + 9.49}]
    }
}
dict for {name where} $placed {
    if {![string match dum* $name]} continue
    lassign $where col row side
    lassign [centre $col $row] x y
    if {$side eq "left"} {
        rect metal4 [expr {$x - 9.47}] [expr {$y - 3}] [expr {$x - 7.0}] [expr {$y + 3}]
    } else {
        rect metal4 [expr {$x + 7.0}] [expr {$y - 3}] [expr {$x + 9.47}] [expr {$y + 3}]
    }
}
foreach row {0 4} {
    for {set col 0} {$col < 5} {incr col} {
        set y [lindex [centre $col $row] 1]
        set from [lindex [edges $col $row] 1]
        set to [lindex [edges [expr {$col + 1}] $row] 0]
        rect metal3 [expr {$from - 0.1}] [expr {$y - 1}] [expr {$to + 0.1}] [expr {$y + 1}]
    }
}
foreach {col upper lower} {0 0 1  0 1 2  0 2 3  0 3 4  5 0 1  5 1 2  5 2 3  5 3 4
                           2 0 1  3 0 1  2 3 4  3 3 4} {
    lassign [centre $col $upper] x top
    set bottom [lindex [centre $col $lower] 1]
    rect metal3 [expr {$x - 1}] [expr {$bottom + 7.93}] [expr {$x + 1}] [expr {$top - 7.93}]
}

# ports
proc pin {name index layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}
pin tp 1 metal4 [expr {$x1 + 11.06}] [expr {$y0 + 7.03}] [expr {$x1 + 12.06}] [expr {$y0 + 8.03}]
pin tn 2 metal4 [expr {$width - $x1 - 12.06}] -8.03 [expr {$width - $x1 - 11.06}] -7.03
pin b1p 3 metal2 -8.03 [expr {$y2 + 1}] -7.03 [expr {$y2 + 2}]
pin b2p 4 metal2 [expr {$x2 + 8.2}] -8.03 [expr {$x2 + 9.2}] -7.03
pin b1n 5 metal2 [expr {$width + 7.03}] [expr {$y2 - 2}] [expr {$width + 8.03}] [expr {$y2 - 1}]
pin b2n 6 metal2 [expr {$width - $x2 - 9.2}] [expr {$height + 7.03}] [expr {$width - $x2 - 8.2}] [expr {$height + 8.03}]
pin vss 7 metal3 -1 [expr {2.5 * $pitch - 0.5}] 1 [expr {2.5 * $pitch + 0.5}]

save tamset_caps
gds write tamset_caps.gds
quit -noprompt
