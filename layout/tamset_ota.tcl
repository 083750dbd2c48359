cd build/layout

# a saved top cell from an earlier run names generated cells that were never saved
file delete -force tamset_ota.mag
load tamset_ota -force

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 with its metal patches, wide along x
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal1 guard ring to a metal3 trunk
proc ring_tap {x y} {
    via1 $x $y
    via2 $x $y
}

proc hbus {x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc trunk {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}

proc pin {name layer x y {index 0}} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# device geometry
# The generator places the guard ring centre line on the box corner, fingers at a
# pitch of l + 0.29, and the pfet diffusion 45 nm higher than the nfet one.
array set device {}

proc place {name kind x y w l nf} {
    global device
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf guard 1 \
        viagb 100 viagt 100
    set pitch [expr {$l + 0.29}]
    if {[string match pfet* $kind]} {
        set diffusion [expr {$y + 0.83}]
        set top_pad [expr {$y + $w + 1.15}]
        set ring_top [expr {$y + $w + 1.66}]
    } else {
        set diffusion [expr {$y + 0.785}]
        set top_pad [expr {$y + $w + 1.06}]
        set ring_top [expr {$y + $w + 1.57}]
    }
    set device($name) [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        diffusion $diffusion bottom_pad [expr {$y + 0.51}] top_pad $top_pad \
        ring_top $ring_top ring_right [expr {$x + 1.14 + $nf * $pitch}]]
}

proc get {name key} {
    global device
    return [dict get $device($name) $key]
}

proc strip_x {name k} {
    return [expr {[get $name x] + 0.57 + $k * [get $name pitch]}]
}

proc gate_x {name k} {
    return [expr {[get $name x] + 0.715 + $k * [get $name pitch] + [get $name l] / 2.0}]
}

# strips of a device onto a bus
proc strips {name y list} {
    foreach k $list {
        via1 [strip_x $name $k] $y
    }
}

proc range_list {first last step} {
    set result {}
    for {set k $first} {$k <= $last} {incr k $step} {
        lappend result $k
    }
    return $result
}

# gates onto a pad row bus, one via each
proc gates {name row list} {
    set y [get $name $row]
    foreach k $list {
        via1 [gate_x $name $k] $y
    }
}

# every gate of a device tied on metal1 along a pad row
proc gate_bar {name row} {
    set y [get $name $row]
    set nf [get $name nf]
    set left [expr {[gate_x $name 0] - [get $name l] / 2.0 + 0.02}]
    set right [expr {[gate_x $name [expr {$nf - 1}]] + [get $name l] / 2.0 - 0.02}]
    rect metal1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]
}

proc inner_left {name} {
    return [expr {[get $name x] + 0.3}]
}

proc inner_right {name} {
    return [expr {[get $name ring_right] - 0.3}]
}

# a cascode row: output strips on the even strip places and the other terminal on the odd
# ones, every gate on a bar along the top pads; returns the heights of the two buses
proc cascode_row {name out_offset other_offset fingers} {
    set y0 [get $name diffusion]
    set out [expr {$y0 + $out_offset}]
    set other [expr {$y0 + $other_offset}]
    hbus [inner_left $name] [inner_right $name] $out
    hbus [inner_left $name] [inner_right $name] $other
    strips $name $out [range_list 0 $fingers 2]
    strips $name $other [range_list 1 $fingers 2]
    gate_bar $name top_pad
    gates $name top_pad [range_list 0 [expr {$fingers - 1}] 1]
    return [list $out $other]
}

# metal1 across the gap between two ring sides, tying the rings of one supply
proc ring_fill {x1 y1 x2 y2} {
    rect metal1 $x1 [expr {$y1 - 0.115}] $x2 [expr {$y2 + 0.115}]
}

# a trunk from a bus inside a ring to the ring's metal1 side
proc ring_trunk {x bus_y ring_y} {
    via2 $x $bus_y
    ring_tap $x $ring_y
    trunk $x [expr {min($bus_y, $ring_y)}] [expr {max($bus_y, $ring_y)}]
}

# rows, bottom to top, every row centred on x = 31.05
# Rings of one supply sit 1.0 um apart (nmos) or 1.9 um (pmos, nwell 1.37 apart),
# nmos to pmos 2.0 um. The nmos cascodes sit 1 um above the pair so that their gate
# bus runs through the pair between its tail bus and its top pads.
place sinks nfet_01v8 1.75 0 5.4 1.4 34
place tail nfet_01v8 1.75 7.97 5.4 1.4 34
place ncasp nfet_01v8 0.5 16.94 5.4 0.5 12
place dummy_left nfet_01v8_lvt 12.02 15.94 7.56 0.75 2
place pair nfet_01v8_lvt 15.92 15.94 7.56 0.75 28
place dummy_right nfet_01v8_lvt 46.86 15.94 7.56 0.75 2
place ncasn nfet_01v8 50.98 16.94 5.4 0.5 12
place pcasp pfet_01v8 2.05 27.07 10.8 0.5 34
place pcasn pfet_01v8 32.05 27.07 10.8 0.5 34
place sources_a pfet_01v8 7.7 41.43 16.2 1.05 34
place sources_b pfet_01v8 7.7 61.19 16.2 1.05 34

# sinks xm10 to xm13
# Drain strips alternate sinkp and sinkn, sinkp taking the left end, so the two
# are mirror images about the row centre. Fixed-half fingers take vbn from the
# top pads and cmc fingers the bottom pads. By finger (0 to 33) the cmc halves are
# xm12 at 3 12 16 20 31 and xm13 at their mirrors 30 21 17 13 2: centroids 16.4
# and 16.6, and 16.5 for both fixed halves, the row centre being 16.5.
set y0 [get sinks diffusion]
set sinkp_y [expr {$y0 + 0.8}]
set sinkn_y [expr {$y0 + 2.5}]
set vss_y [expr {$y0 + 4.2}]
hbus [inner_left sinks] [inner_right sinks] $sinkp_y
hbus [inner_left sinks] [inner_right sinks] $sinkn_y
hbus [inner_left sinks] [inner_right sinks] $vss_y
strips sinks $sinkp_y [range_list 0 32 4]
strips sinks $sinkn_y [range_list 2 34 4]
strips sinks $vss_y [range_list 1 33 2]
hbus [inner_left sinks] [inner_right sinks] [get sinks top_pad] 0.3
hbus [inner_left sinks] [inner_right sinks] [get sinks bottom_pad] 0.3
set cmc_fingers {3 12 16 20 31 2 13 17 21 30}
set vbn_fingers {}
foreach k [range_list 0 33 1] {
    if {[lsearch $cmc_fingers $k] < 0} {
        lappend vbn_fingers $k
    }
}
gates sinks top_pad $vbn_fingers
gates sinks bottom_pad $cmc_fingers

# tail xm3: tail on the even strips, vss on the odd, every gate on the bottom pads
set y0 [get tail diffusion]
set tail_low_y [expr {$y0 + 1.0}]
set tail_vss_y [expr {$y0 + 3.2}]
hbus [inner_left tail] [inner_right tail] $tail_low_y
hbus [inner_left tail] [inner_right tail] $tail_vss_y
strips tail $tail_low_y [range_list 0 34 2]
strips tail $tail_vss_y [range_list 1 33 2]
gate_bar tail bottom_pad
hbus [inner_left tail] [inner_right tail] [get tail bottom_pad] 0.3
gates tail bottom_pad [range_list 0 33 1]

# nmos cascodes xm8 xm9, their gates on one bus through the pair row
foreach name {ncasp ncasn} {
    lassign [cascode_row $name 1.0 4.0 12] out_y($name) sink_y($name)
}
set vbnc_y [get ncasp top_pad]
hbus [inner_left ncasp] [inner_right ncasn] $vbnc_y 0.3

# input pair xm1 xm2
# By finger the row runs A BB AA BB ... AA BB A, A being xm1 (inp, foldn): the
# drain strips alternate the two halves, xm1 taking both ends, so both halves
# have their centroid on the row centre.
set y0 [get pair diffusion]
set foldn_y [expr {$y0 + 1.2}]
set foldp_y [expr {$y0 + 3.2}]
set tail_y [expr {$y0 + 5.2}]
hbus [inner_left pair] [inner_right pair] $foldn_y
hbus [inner_left pair] [inner_right pair] $foldp_y
hbus [inner_left pair] [inner_right pair] $tail_y
strips pair $foldn_y [range_list 0 28 4]
strips pair $foldp_y [range_list 2 26 4]
strips pair $tail_y [range_list 1 27 2]
hbus [inner_left pair] [inner_right pair] [get pair top_pad] 0.3
hbus [inner_left pair] [inner_right pair] [get pair bottom_pad] 0.3
set inp_fingers {}
set inn_fingers {}
foreach k [range_list 0 27 1] {
    # finger k has its drain on strip k or k + 1, whichever is even
    set drain [expr {$k + $k % 2}]
    if {$drain % 4 == 0} {
        lappend inp_fingers $k
    } else {
        lappend inn_fingers $k
    }
}
gates pair top_pad $inp_fingers
gates pair bottom_pad $inn_fingers

# dummies at both ends of the pair
# Every terminal goes to the ring, so LVS drops them. The ring carries metal1
# only on its top and bottom sides, so the gates reach it through short
# stubs and the strips through a metal2 strap beside the ring.
foreach name {dummy_left dummy_right} {
    set left [get $name x]
    set right [get $name ring_right]
    set ring_y [get $name y]
    set pad_y [get $name bottom_pad]
    set strap_y [expr {[get $name diffusion] + 3.2}]
    rect metal1 [expr {$left + 0.2}] [expr {$pad_y - 0.115}] [expr {$right - 0.2}] [expr {$pad_y + 0.115}]
    rect metal1 [expr {$left + 0.2}] $ring_y [expr {$left + 0.4}] $pad_y
    rect metal1 [expr {$right - 0.4}] $ring_y [expr {$right - 0.2}] $pad_y
    hbus [expr {$left - 0.35}] [expr {$right - 0.3}] $strap_y
    strips $name $strap_y {0 1 2}
    hbus [expr {$left - 0.35}] [expr {$right - 0.3}] $pad_y 0.3
    via1 [gate_x $name 0] $pad_y
    rect metal2 [expr {$left - 0.35}] $pad_y [expr {$left - 0.05}] $strap_y
}

# pmos cascodes xm6 xm7, their gates on one bus across both
foreach name {pcasp pcasn} {
    lassign [cascode_row $name 2.0 6.0 34] out_y($name) fold_y($name)
}
set vbpc_y [get pcasp top_pad]
hbus [inner_left pcasp] [inner_right pcasn] $vbpc_y 0.3

# pmos sources xm4 xm5
# Two rows of 34 fingers on a shared vdd source. In each row the drain strips
# alternate xm4 and xm5; xm4 takes the left end strip in the lower row and xm5 in
# the upper, so each device has 17 fingers a row, at 16.47 and 16.53 of 16.5 by
# finger, and its centroid on the block centre line and between the rows.
foreach {name left_net} {sources_a foldp sources_b foldn} {
    set y0 [get $name diffusion]
    set bus(foldp) [expr {$y0 + 2.5}]
    set bus(foldn) [expr {$y0 + 6.5}]
    set bus(vdd) [expr {$y0 + 10.5}]
    foreach net {foldp foldn vdd} {
        hbus [inner_left $name] [inner_right $name] $bus($net)
        set src_y($name,$net) $bus($net)
    }
    set right_net [expr {$left_net eq "foldp" ? "foldn" : "foldp"}]
    strips $name $bus($left_net) [range_list 0 32 4]
    strips $name $bus($right_net) [range_list 2 34 4]
    strips $name $bus(vdd) [range_list 1 33 2]
    gate_bar $name bottom_pad
    hbus [inner_left $name] [inner_right $name] [get $name bottom_pad] 0.3
    gates $name bottom_pad [range_list 0 33 1]
}

# signal trunks on metal3, mirrored about x = 31.05 where they come in pairs
set foldp_x 20
set foldn_x 42.1
set tail_xs {25 37.1}
foreach {x ys} [list \
    4 [list $out_y(ncasp) $out_y(pcasp)] \
    58.1 [list $out_y(ncasn) $out_y(pcasn)] \
    8 [list $sinkp_y $sink_y(ncasp)] \
    54.1 [list $sinkn_y $sink_y(ncasn)] \
    [lindex $tail_xs 0] [list $tail_low_y $tail_y] \
    [lindex $tail_xs 1] [list $tail_low_y $tail_y] \
    $foldp_x [list $foldp_y $fold_y(pcasp) $src_y(sources_a,foldp) $src_y(sources_b,foldp)] \
    $foldn_x [list $foldn_y $fold_y(pcasn) $src_y(sources_a,foldn) $src_y(sources_b,foldn)] \
    31.05 [list [get sinks top_pad] [get tail bottom_pad]] \
    31.05 [list [get sources_a bottom_pad] [get sources_b bottom_pad]]] {
    foreach y $ys {
        via2 $x $y
    }
    trunk $x [lindex $ys 0] [lindex $ys end]
}

# vss: metal1 across the gaps between the nmos rings, and short trunks from the
# sink and tail vss buses to the ring above each
ring_fill 1.775 [get sinks ring_top] 60.325 [get tail y]
ring_fill 1.775 [get tail ring_top] 60.325 [get pair y]
ring_fill 0.525 [get tail ring_top] 11.095 [get ncasp y]
ring_fill 51.005 [get tail ring_top] 61.575 [get ncasn y]
foreach x {4.5 18 44.1 57.6} {
    ring_trunk $x $vss_y [get sinks ring_top]
    ring_trunk $x $tail_vss_y [get tail ring_top]
}

# vdd: the same across the pmos rings, and trunks from the source vdd buses
ring_fill 2.075 [get pcasp ring_top] 60.025 [get sources_a y]
ring_fill 7.725 [get sources_a ring_top] 54.375 [get sources_b y]
foreach x {11 26 36.1 51.1} {
    ring_trunk $x $src_y(sources_a,vdd) [get sources_a ring_top]
    ring_trunk $x $src_y(sources_b,vdd) [get sources_b ring_top]
}

# ports, in the order of the subcircuit
set vdd_y [expr {([get sources_a ring_top] + [get sources_b y]) / 2.0}]
set vss_y_pin [expr {([get sinks ring_top] + [get tail y]) / 2.0}]
pin vdd metal1 31.05 $vdd_y 1
pin vss metal1 31.05 $vss_y_pin 2
pin inp metal2 31.05 [get pair top_pad] 3
pin inn metal2 31.05 [get pair bottom_pad] 4
pin outp metal3 4 24 5
pin outn metal3 58.1 24 6
pin cmc metal2 31.05 [get sinks bottom_pad] 7
pin vbn metal3 31.05 7 8
pin vbnc metal2 31.05 $vbnc_y 9
pin vbp metal3 31.05 [expr {[get sources_a ring_top] + 1.0}] 10
pin vbpc metal2 31.05 $vbpc_y 11

# inner nets read by the stage benches
pin tail metal3 [lindex $tail_xs 0] 14.6
pin foldp metal3 $foldp_x 24.7
pin foldn metal3 $foldn_x 24.7
pin sinkp metal3 8 14.6
pin sinkn metal3 54.1 14.6

select top cell
save tamset_ota
gds write tamset_ota.gds
quit -noprompt
