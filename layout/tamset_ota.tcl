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

# rows, bottom to top
place sinks nfet_01v8 11 0 5 1.4 20
place ncasp nfet_01v8 14 9 5 0.5 7
place ncasn nfet_01v8 36 9 5 0.5 7
place dummy_left nfet_01v8_lvt 0.5 18 7 0.75 2
place pair nfet_01v8_lvt 4.4 18 7 0.75 16
place dummy_right nfet_01v8_lvt 22.88 18 7 0.75 2
place tail nfet_01v8 27.7 18 5 1.4 20
place pcasp pfet_01v8 10 29.5 10 0.5 20
place pcasn pfet_01v8 30 29.5 10 0.5 20
place sources pfet_01v8 0.5 44 15 1.05 40

# sinks xm10 to xm13
# Drain strips alternate sinkp and sinkn. Fixed-half fingers take vbn from the
# top pads and cmc fingers take the bottom pads, so each of the four devices has
# its centroid within a tenth of a finger of the row centre.
set y0 [get sinks diffusion]
set sinkp_y [expr {$y0 + 0.8}]
set sinkn_y [expr {$y0 + 2.5}]
set vss_y [expr {$y0 + 4.2}]
hbus [inner_left sinks] [inner_right sinks] $sinkp_y
hbus [inner_left sinks] [inner_right sinks] $sinkn_y
hbus [inner_left sinks] [inner_right sinks] $vss_y
strips sinks $sinkp_y {0 4 8 12 16 20}
strips sinks $sinkn_y {2 6 10 14 18}
strips sinks $vss_y [range_list 1 19 2]
hbus [inner_left sinks] [inner_right sinks] [get sinks top_pad] 0.3
hbus [inner_left sinks] [inner_right sinks] [get sinks bottom_pad] 0.3
gates sinks top_pad {0 4 8 16 19 1 5 10 13 18}
gates sinks bottom_pad {3 7 11 12 15 2 6 9 14 17}

# nmos cascodes xm8 xm9
foreach name {ncasp ncasn} {
    lassign [cascode_row $name 1.0 4.0 7] out_y($name) sink_y($name)
}
hbus [inner_left ncasp] [inner_right ncasn] [get ncasp top_pad] 0.3

# input pair xm1 xm2
# By finger the row runs AAA BBBB AA BBBB AAA, A being xm1 (inp, foldn), so
# both halves have their centroid on the row centre.
set y0 [get pair diffusion]
set foldn_y [expr {$y0 + 1.2}]
set foldp_y [expr {$y0 + 3.2}]
set tail_y [expr {$y0 + 5.2}]
hbus [inner_left pair] [inner_right pair] $foldn_y
hbus [inner_left pair] [inner_right pair] $foldp_y
set tail_x [expr {([get dummy_right ring_right] + [get tail x]) / 2.0}]
hbus [inner_left pair] [expr {$tail_x + 0.2}] $tail_y
strips pair $foldn_y {0 2 8 14 16}
strips pair $foldp_y {4 6 10 12}
strips pair $tail_y [range_list 1 15 2]
hbus [inner_left pair] [inner_right pair] [get pair top_pad] 0.3
hbus [inner_left pair] [inner_right pair] [get pair bottom_pad] 0.3
gates pair top_pad {0 1 2 7 8 13 14 15}
gates pair bottom_pad {3 4 5 6 9 10 11 12}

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
set ring_y [get pair y]
rect metal1 [expr {[get dummy_left ring_right] - 0.3}] [expr {$ring_y - 0.115}] [expr {[get pair x] + 0.3}] [expr {$ring_y + 0.115}]
rect metal1 [expr {[get pair ring_right] - 0.3}] [expr {$ring_y - 0.115}] [expr {[get dummy_right x] + 0.3}] [expr {$ring_y + 0.115}]

# tail xm3
set y0 [get tail diffusion]
set tail_low_y [expr {$y0 + 1.0}]
set tail_vss_y [expr {$y0 + 3.2}]
hbus [expr {$tail_x - 0.2}] [inner_right tail] $tail_low_y
hbus [inner_left tail] [inner_right tail] $tail_vss_y
strips tail $tail_low_y [range_list 0 20 2]
strips tail $tail_vss_y [range_list 1 19 2]
gate_bar tail bottom_pad
hbus [inner_left tail] [inner_right tail] [get tail bottom_pad] 0.3
gates tail bottom_pad [range_list 0 19 1]
via2 $tail_x $tail_low_y
via2 $tail_x $tail_y
trunk $tail_x $tail_low_y $tail_y

# pmos cascodes xm6 xm7
foreach name {pcasp pcasn} {
    lassign [cascode_row $name 2.0 6.0 20] out_y($name) fold_y($name)
}
hbus [inner_left pcasp] [inner_right pcasn] [get pcasp top_pad] 0.3

# pmos sources xm4 xm5
# One row of 40 fingers on a shared vdd source. Drain strips alternate xm4 and
# xm5, xm4 taking both end strips, so each has 20 fingers about the centre.
set y0 [get sources diffusion]
set src_foldp_y [expr {$y0 + 2.5}]
set src_foldn_y [expr {$y0 + 6.5}]
set vdd_y [expr {$y0 + 10.5}]
hbus [inner_left sources] [inner_right sources] $src_foldp_y
hbus [inner_left sources] [inner_right sources] $src_foldn_y
hbus [inner_left sources] [inner_right sources] $vdd_y
strips sources $src_foldp_y [range_list 0 40 4]
strips sources $src_foldn_y [range_list 2 38 4]
strips sources $vdd_y [range_list 1 39 2]
gate_bar sources bottom_pad
hbus [inner_left sources] [inner_right sources] [get sources bottom_pad] 0.3
gates sources bottom_pad [range_list 0 39 1]

# trunks on metal3
foreach {x ys} [list \
    6 [list $foldn_y $src_foldn_y] \
    11 [list $foldp_y $fold_y(pcasp) $src_foldp_y] \
    15 [list $out_y(ncasp) $out_y(pcasp)] \
    17 [list $sinkp_y $sink_y(ncasp)] \
    29 [list [get sinks top_pad] [get tail bottom_pad]] \
    36.5 [list $out_y(ncasn) $out_y(pcasn)] \
    37.7 [list $sinkn_y $sink_y(ncasn)] \
    40.1 [list $fold_y(pcasn) $src_foldn_y]] {
    foreach y $ys {
        via2 $x $y
    }
    trunk $x [lindex $ys 0] [lindex $ys end]
}

# supplies
set vss_left 19
ring_tap $vss_left [get sinks ring_top]
ring_tap $vss_left [get ncasp y]
ring_tap $vss_left [get pair y]
via2 $vss_left $vss_y
trunk $vss_left $vss_y [get pair y]

set vss_right 38.9
ring_tap $vss_right [get sinks ring_top]
ring_tap $vss_right [get ncasn y]
ring_tap $vss_right [get tail y]
via2 $vss_right $vss_y
via2 $vss_right $tail_vss_y
trunk $vss_right $vss_y $tail_vss_y

set vdd_left 13
ring_tap $vdd_left [get pcasp ring_top]
ring_tap $vdd_left [get sources y]
via2 $vdd_left $vdd_y
trunk $vdd_left [get pcasp ring_top] $vdd_y

set vdd_right 44.5
ring_tap $vdd_right [get pcasn ring_top]
ring_tap $vdd_right [get sources y]
via2 $vdd_right $vdd_y
trunk $vdd_right [get pcasn ring_top] $vdd_y

# ports, in the order of the subcircuit
pin vdd metal3 $vdd_left 50 1
pin vss metal3 $vss_left 12 2
pin inp metal2 8 [get pair top_pad] 3
pin inn metal2 8 [get pair bottom_pad] 4
pin outp metal3 15 20 5
pin outn metal3 36.5 20 6
pin cmc metal2 30 [get sinks bottom_pad] 7
pin vbn metal3 29 12 8
pin vbnc metal2 30 [get ncasp top_pad] 9
pin vbp metal2 30 [get sources bottom_pad] 10
pin vbpc metal2 28.5 [get pcasp top_pad] 11

# inner nets read by the stage benches
pin tail metal3 $tail_x 22
pin foldp metal3 11 28
pin foldn metal3 40.1 43
pin sinkp metal3 17 7.5
pin sinkn metal3 37.7 7.5

select top cell
save tamset_ota
gds write tamset_ota.gds
quit -noprompt
