file mkdir build/layout
cd build/layout

# start from an empty cell, since a saved one would bring back the last run's subcells
file delete -force tamset_cmfb.mag
load tamset_cmfb -force
units microns
drc off

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# kit device centred on x y, mirrored left to right when flip is set
proc device {name type x y flip args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    if {$flip} {sideways}
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# horizontal met2 track, symmetric about the axis when x1 = -x2
proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc label_at {net x y layer} {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

# rows, tracks and columns
set row_n 0.0
set row_p 7.3
array set track_y {
    vcm 1.7  vcmref 2.3  cmc 2.9  outs 3.5  cms 4.1  out 4.7
    n_p2b -1.9  n_p2 -2.5  n_p1 -3.1  vss -3.7
    p_p2 9.7  p_p2b 10.3  p_p1b 10.9  vdd 11.5
}
set pitch 2.4
set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt
set ring {viagl 100 viagr 100}

# columns from the axis out: dummies, cmc gate, output gate, vcm gate, vcmref gate
# each entry: nmos, pmos, nmos gate, pmos gate, inner net, outer net (outp side)
set columns {
    {xm17 xm18 n_p2b p_p2  cmc  cmc}
    {xm11 xm12 n_p2  p_p2b cmc  cms}
    {xm9  xm10 n_p2  p_p2b out  outs}
    {xm1  xm2  n_p1  p_p1b outs vcm}
    {xm3  xm4  n_p1  p_p1b cms  vcmref}
}
# outn side, the same columns mirrored
set mirror {xm17 xm19 xm18 xm20 xm11 xm15 xm12 xm16 xm9 xm13 xm10 xm14 xm1 xm5 xm2 xm6 xm3 xm7 xm4 xm8}

foreach side {1 -1} {
    set column 0
    foreach entry $columns {
        lassign $entry nname pname ngate pgate inner outer
        if {$side < 0} {
            set nname [dict get $mirror $nname]
            set pname [dict get $mirror $pname]
        }
        set x [expr {$side * (1.2 + $column * $pitch)}]
        set flip [expr {$side < 0}]

        # devices
        if {$column == 0} {
            device $nname $nfet $x $row_n $flip w 0.85 l 0.5 nf 1 topc 0 {*}$ring
            device $pname $pfet $x $row_p $flip w 2.25 l 0.35 nf 1 botc 0 {*}$ring
            set n_gate_top -0.43
            set p_gate_bottom [expr {$row_p + 1.15}]
            set line_bottom 0.3
            set line_top [expr {$row_p - 1.025}]
        } else {
            device $nname $nfet $x $row_n $flip w 1 l 0.5 nf 1 topc 0 {*}$ring
            device $pname $pfet $x $row_p $flip w 2 l 0.35 nf 1 botc 0 {*}$ring
            set n_gate_top -0.505
            set p_gate_bottom [expr {$row_p + 1.025}]
            set line_bottom 0.4
            set line_top [expr {$row_p - 0.9}]
        }

        # gate stubs
        set y $track_y($ngate)
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$n_gate_top - 0.05}]
        via1 $x $y
        set y $track_y($pgate)
        rect metal1 [expr {$x - 0.15}] [expr {$p_gate_bottom + 0.05}] [expr {$x + 0.15}] [expr {$y + 0.2}]
        via1 $x $y

        # source and drain lines across the channel, shared by the nmos and pmos of the gate
        foreach net [list $inner $outer] offset {-0.3575 0.3575} {
            set line_x [expr {$x + $side * $offset}]
            rect metal1 [expr {$line_x - 0.1525}] $line_bottom [expr {$line_x + 0.1525}] $line_top
            via1 $line_x $track_y($net)
        }
        incr column
    }
}

# channel and gate tracks
track $track_y(vcm) -9.0 9.0
track $track_y(vcmref) -11.4 11.4
track $track_y(cmc) -3.5 3.5
track $track_y(n_p2b) -13.5 13.5
track $track_y(n_p2) -12.9 12.9
track $track_y(n_p1) -13.3 13.3
track $track_y(vss) -12.0 12.0
track $track_y(p_p2) -12.9 12.9
track $track_y(p_p2b) -13.5 13.5
track $track_y(p_p1b) -11.0 11.0
track $track_y(vdd) -12.0 12.0
foreach side {1 -1} {
    track $track_y(outs) [expr {min($side * 6.1, $side * 21.8)}] [expr {max($side * 6.1, $side * 21.8)}]
    track $track_y(cms) [expr {min($side * 3.7, $side * 13.3)}] [expr {max($side * 3.7, $side * 13.3)}]
    track $track_y(out) [expr {min($side * 5.4, $side * 8.5)}] [expr {max($side * 5.4, $side * 8.5)}]
}

# met1 bridges between the rings, one well over the pmos row
for {set column 0} {$column < 4} {incr column} {
    foreach side {1 -1} {
        set x [expr {$side * (1.2 + $column * $pitch + $pitch / 2.0)}]
        rect metal1 [expr {$x - 0.3}] -0.15 [expr {$x + 0.3}] 0.15
        rect metal1 [expr {$x - 0.3}] [expr {$row_p - 0.15}] [expr {$x + 0.3}] [expr {$row_p + 0.15}]
    }
}
rect metal1 -0.2 [expr {$row_p - 0.15}] 0.2 [expr {$row_p + 0.15}]
rect nwell -11.955 [expr {$row_p - 2.05}] 11.955 [expr {$row_p + 2.05}]

# substrate and well ties from the rings to vss and vdd, at the row ends and on the axis
foreach x {-11.765 0.0 11.765} {
    rect metal1 [expr {$x - 0.15}] [expr {$track_y(vss) - 0.2}] [expr {$x + 0.15}] 0.15
    via1 $x $track_y(vss)
}
foreach x {-11.69 11.69} {
    rect metal1 [expr {$x - 0.15}] [expr {$row_p - 0.15}] [expr {$x + 0.15}] [expr {$track_y(vdd) + 0.2}]
    via1 $x $track_y(vdd)
}

# p2 and p2b reach both rows beyond the row ends
foreach side {1 -1} {
    foreach net {p2 p2b} x {12.6 13.2} {
        set x [expr {$side * $x}]
        rect metal1 [expr {$x - 0.15}] [expr {$track_y(n_$net) - 0.2}] [expr {$x + 0.15}] [expr {$track_y(p_$net) + 0.2}]
        via1 $x $track_y(n_$net)
        via1 $x $track_y(p_$net)
    }
}

# capacitors, Cc beside the axis and Cs outside, outn side mirrored
set mim sky130_fd_pr__cap_mim_m3_1
device xc1 $mim 5.14 16.66 0 w 6.92 l 6.92
device xc2 $mim -5.14 16.66 1 w 6.92 l 6.92
device xc3 $mim 16.885 18.125 0 w 9.85 l 9.85
device xc4 $mim -16.885 18.125 1 w 9.85 l 9.85

# bottom plates run up on met3 into the plate. The top plates change to met4 below the gate
# tracks, because a met3 line over p1b put 0.15 fF from p1b onto cmc.
# The cms route also runs down to the p1 track and midway between the p2 and p2b lines, so
# that each phase and its complement couple equally onto cms. Unequal coupling there moved
# held phase 2 of the stage 0.4 mV further from vcm at ss_cold.
foreach side {1 -1} {
    foreach net {cmc cms} x {2.5 12.95} bottom [list $track_y(cmc) $track_y(n_p1)] {
        set x [expr {$side * $x}]
        via2 $x $track_y($net)
        rect metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] 9.0
        via3 $x 9.0
        rect metal4 [expr {$x - 0.3}] 9.0 [expr {$x + 0.3}] 13.9
    }
    foreach net {out outs} x {8.2 21.5} {
        set x [expr {$side * $x}]
        via2 $x $track_y($net)
        rect metal3 [expr {$x - 0.2}] $track_y($net) [expr {$x + 0.2}] 13.3
    }
}

# ports in the order of the subcircuit, then the inner nets
set ports [list \
    vdd 0 $track_y(vdd) \
    vss 0 $track_y(vss) \
    outp 7.0 $track_y(out) \
    outn -7.0 $track_y(out) \
    vcm 0 $track_y(vcm) \
    vcmref 0 $track_y(vcmref) \
    cmc 0 $track_y(cmc) \
    p1 0 $track_y(n_p1) \
    p1b 0 $track_y(p_p1b) \
    p2 0 $track_y(n_p2) \
    p2b 0 $track_y(p_p2b)]
set index 1
foreach {net x y} $ports {
    label_at $net $x $y metal2
    port make $index
    incr index
}
foreach {net x y} [list outsp 14.0 $track_y(outs) outsn -14.0 $track_y(outs) \
        cmsp 12.0 $track_y(cms) cmsn -12.0 $track_y(cms)] {
    label_at $net $x $y metal2
}

select top cell
drc on
drc check
drc catchup
puts "drc count: [drc list count total]"
save tamset_cmfb
gds write tamset_cmfb.gds
quit -noprompt
