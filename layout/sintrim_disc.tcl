# sintrim discriminator layout

set cell sintrim_disc
set gds_dir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/gds"}]
puts "drawing $cell"
load $cell -force
units microns
snap internal
drc off

# Load the shared drawing procs
source [file join [file dirname [info script]] common.tcl]

# Horizontal routing track on metal2, 0.26 wide
proc track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.13}]
}

# Vertical metal1 run, 0.23 wide
proc vline {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Vertical metal3 run, 0.3 wide
proc vline3 {x y1 y2} {
    rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# MOS devices
# Every transistor is generated with nf fingers of width w at rot 0, so its
# source and drain stripes are vertical metal1 at pitch l + 0.29. With gate
# contacts on one side only (sided 1 below, -1 above), the stripes sit off
# centre and leave the ring through its other edge. The record keeps what
# routing needs. The source stripe (0, nf or both) is tied to the ring beside
# it, and a source of -1 stays off the ring.
set mos [dict create]

proc mos {name kind x y w l nf sided {source 0}} {
    global mos
    set type [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt} $kind]
    if {$kind eq "pl"} { set kind p }
    set options [list w $w l $l nf $nf guard 1]
    if {$sided == 1} { lappend options topc 0 botc 1 }
    if {$sided == -1} { lappend options topc 1 botc 0 }
    if {($sided != 0 && $kind eq "n") || $sided == -1} { lappend options viagl 100 }
    device $name $type $x $y 0 {*}$options
    set shift [expr {$sided * ($kind eq "n" ? 0.155 : 0.18)}]
    set height [expr {$w + ($kind eq "n" ? ($sided != 0 ? 1.79 : 2.1) : ($sided != 0 ? 1.84 : 2.19))}]
    dict set mos $name [dict create x $x y $y w $w l $l nf $nf kind $kind \
        pitch [expr {$l + 0.29}] ys [expr {$y + $shift}] \
        half_width [expr {($nf * ($l + 0.29) + 1.67) / 2.0}] half_height [expr {$height / 2.0}] \
        gap [expr {$kind eq "n" ? 0.275 : 0.32}]]

    # tie the source to the guard ring, which is the body
    set half [dict get $mos $name half_width]
    set ys [dict get $mos $name ys]
    if {$source == 0 || $source eq "both"} {
        rect locali [expr {$x - $half + 0.23}] [expr {$ys - 0.1}] [stripe $name 0] [expr {$ys + 0.1}]
    }
    if {$source == $nf || $source eq "both"} {
        rect locali [stripe $name $nf] [expr {$ys - 0.1}] [expr {$x + $half - 0.23}] [expr {$ys + 0.1}]
    }
}

proc stripe {name k} {
    global mos
    set d [dict get $mos $name]
    return [expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}

proc stripe_top {name} {
    global mos
    set d [dict get $mos $name]
    return [expr {[dict get $d ys] + [dict get $d w] / 2.0}]
}

# Centre y of the gate contacts below (side -1) or above (side 1)
proc pad_y {name side} {
    global mos
    set d [dict get $mos $name]
    return [expr {[dict get $d ys] + $side * ([dict get $d w] / 2.0 + [dict get $d gap])}]
}

proc stripe_bottom {name} {
    global mos
    set d [dict get $mos $name]
    return [expr {[dict get $d ys] - [dict get $d w] / 2.0}]
}

proc left_edge {name} {
    global mos
    return [expr {[dict get $mos $name x] - [dict get $mos $name half_width]}]
}

proc bottom_edge {name} {
    global mos
    return [expr {[dict get $mos $name y] - [dict get $mos $name half_height]}]
}

# Join the gate contacts of every finger on one side into a bar
proc gate_bar {name side} {
    global mos
    set d [dict get $mos $name]
    set y [pad_y $name $side]
    set reach [expr {max([dict get $d l] - 0.04, 0.29) / 2.0}]
    set x1 [expr {[stripe $name 0] + [dict get $d pitch] / 2.0 - $reach}]
    set x2 [expr {[stripe $name [dict get $d nf]] - [dict get $d pitch] / 2.0 + $reach}]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Run stripe k up to a metal2 track at y
proc up_to {name k y} {
    set x [stripe $name $k]
    vline $x [stripe_top $name] $y
    via1 $x $y v
}

# Run stripe k down to a metal2 track at y
proc down_to {name k y} {
    set x [stripe $name $k]
    vline $x $y [stripe_bottom $name]
    via1 $x $y v
}

# Run the upper gate contact of a single-finger device up to a track at y
proc gate_up {name y} {
    vline [dict get $::mos $name x] [pad_y $name 1] $y
    via1 [dict get $::mos $name x] $y v
}

# Run the lower gate contact of a single-finger device down to y
proc gate_down {name y {via 1}} {
    vline [dict get $::mos $name x] $y [pad_y $name -1]
    if {$via} { via1 [dict get $::mos $name x] $y v }
}

# Floorplan
# From the bottom: the load resistor array, a gate channel, the second
# stage and the inverters, a source-drain channel, the first stage's pair
# and tail, the followers side by side, their source mirror and the bias
# row. VDDA rises on metal3 along the west edge and VSSA along the east.
set x_mid 25.0
set n_side 16
set bodies [expr {2 * $n_side + 2}]
set body_pitch 0.83
set res_height [expr {($bodies - 1) * $body_pitch + 2.01}]
set y_res [expr {0.2 + $res_height / 2.0}]
set y_ring_top [expr {$y_res + $res_height / 2.0 - 0.38}]
set y_ring_bottom [expr {$y_res - $res_height / 2.0 + 0.15}]

# Load resistors
# 2 x 16 bodies of 43.5 um in one ring, ordered A B B A from the bottom
# with a dummy at each end. Both strings start at the top on the west side
# and end at VDDA at the bottom; each turns through a metal1 jumper where
# its bodies are neighbours and a metal2 jumper over two of the other's.
puts "placing the load resistors"
device loads sky130_fd_pr__res_high_po_0p35 $x_mid $y_res 90 \
    w 0.35 l 43.5 nx $bodies guard 1 viagl 100 viagr 100

proc body_y {k} {
    global y_res bodies body_pitch
    return [expr {$y_res + ($k - ($bodies - 1) / 2.0) * $body_pitch}]
}

set x_head {west 2.9 east 47.1}
set x_jumper {west 1.425 east 48.575}
set strings {A {} B {}}
for {set k [expr {2 * $n_side}]} {$k >= 1} {incr k -1} {
    set side [expr {(($k - 1) % 4 == 0 || ($k - 1) % 4 == 3) ? "A" : "B"}]
    dict lappend strings $side $k
}
foreach name {A B} {
    set list [dict get $strings $name]
    set end east
    for {set i 0} {$i < [llength $list] - 1} {incr i} {
        set k1 [lindex $list $i]
        set k2 [lindex $list [expr {$i + 1}]]
        if {$k1 - $k2 == 1} {
            set x [dict get $x_jumper $end]
            rect metal1 [expr {$x - 0.125}] [expr {[body_y $k2] - 0.125}] \
                [expr {$x + 0.125}] [expr {[body_y $k1] + 0.125}]
        } else {
            set x [dict get $x_head $end]
            via1 $x [body_y $k1]
            via1 $x [body_y $k2]
            rect metal2 [expr {$x - 0.13}] [body_y $k2] [expr {$x + 0.13}] [body_y $k1]
        }
        set end [expr {$end eq "east" ? "west" : "east"}]
    }
}

# tie both dummies to the ring
set x_west [dict get $x_jumper west]
set x_east [dict get $x_jumper east]
rect metal1 [expr {$x_west - 0.125}] $y_ring_bottom [expr {$x_west + 0.125}] [expr {[body_y 0] + 0.125}]
rect metal1 [expr {$x_east - 0.125}] $y_ring_bottom [expr {$x_east + 0.125}] [expr {[body_y 0] + 0.125}]
set k_top [expr {$bodies - 1}]
foreach x [list $x_west $x_east] {
    rect metal1 [expr {$x - 0.125}] [expr {[body_y $k_top] - 0.125}] [expr {$x + 0.125}] [expr {$y_ring_top + 0.23}]
}


# join the lower string ends and take them to the VDDA spine
set x_vdda 0.75
set y_vdda_foot [expr {([body_y 1] + [body_y 2]) / 2.0}]
rect metal1 [expr {$x_west - 0.13}] [expr {[body_y 1] - 0.125}] [expr {$x_west + 0.13}] [expr {[body_y 2] + 0.125}]
via1 $x_west $y_vdda_foot v
track $y_vdda_foot $x_vdda $x_west
via2 $x_vdda $y_vdda_foot

# Gate channel
set y_gate [expr {$y_ring_top + 0.98}]
foreach net {a shield b d3 d4 e n1} {
    set gate($net) $y_gate
    set y_gate [expr {$y_gate + 0.6}]
}

# bring the string tops up to their tracks
set x_load_a 2.3
set x_load_b 1.6
via1 $x_load_a [body_y [expr {2 * $n_side}]]
rect metal2 [expr {$x_load_a - 0.13}] [body_y [expr {2 * $n_side}]] [expr {$x_load_a + 0.13}] [expr {$gate(a) + 0.13}]
via1 $x_load_b [body_y [expr {2 * $n_side - 1}]]
rect metal2 [expr {$x_load_b - 0.13}] [body_y [expr {2 * $n_side - 1}]] [expr {$x_load_b + 0.13}] [expr {$gate(b) + 0.13}]

# Second stage and inverters
# The pair sits between the two halves of its mirror, and each output
# device sits next to the one it drives, so that Z and E stay short.
puts "placing the second stage"
set y_small [expr {$y_gate + 2.92}]
set row {
    XMNE n 1 2 0.6 1 0
    XMP3M pl 3 2 0 1 0
    XMP3D pl 3 2 0.6 1 0
    XMN3 n 4 0.5 0 1 -1
    XMN4 n 4 0.5 0.6 1 -1
    XMP4D pl 3 2 0 1 0
    XMP4M pl 3 2 0.6 1 0
    XMNZ n 1 2 0.6 1 1
    XMNI1 n 0.42 0.15 0.6 -1 0
    XMPI1 p 0.42 0.15 0.6 -1 0
    XMNI2 n 0.65 0.15 0.6 1 0
    XMPI2 p 1.3 0.15 0.6 1 0
}
set x 1.0
foreach {name kind w l gap_after sided source} $row {
    set half [expr {($l + 0.29 + 1.67) / 2.0}]
    mos $name $kind [expr {$x + $half}] $y_small $w $l 1 $sided $source
    set x [expr {$x + 2 * $half + $gap_after}]
}
set y_small_top [expr {$y_small + 2.92}]

# tie the diodes' drains to their gates
foreach name {XMNE XMP3D XMP4D} {
    set xd [stripe $name 1]
    set yp [pad_y $name -1]
    rect metal1 [expr {[dict get $mos $name x] + 0.15}] [expr {$yp - 0.115}] [expr {$xd + 0.115}] [expr {[dict get $mos $name ys] - 0.1}]
}

# take the NMOS rings down to the resistor ring
foreach name {XMNE XMN3 XMNZ XMNI1 XMNI2} {
    set x_ring [expr {[left_edge $name] + 0.265}]
    vline $x_ring $y_ring_top [expr {[bottom_edge $name] + 0.5}]
    dict set mos $name ring $x_ring
}

# A and B to the second stage's pair, with VSSA between them
gate_down XMN3 $gate(a)
gate_down XMN4 $gate(b)
track $gate(a) $x_load_a [dict get $mos XMN3 x]
track $gate(b) $x_load_b [dict get $mos XMN4 x]
track $gate(shield) 2.8 [expr {[dict get $mos XMN4 x] + 0.5}]
via1 [dict get $mos XMN3 ring] $gate(shield) v

# mirror gates, E and N1
foreach {net names} {d3 {XMP3M XMP3D} d4 {XMP4D XMP4M} e {XMNE XMNZ} n1 {XMNI2 XMPI2}} {
    foreach name $names {
        gate_down $name $gate($net)
    }
    track $gate($net) [dict get $mos [lindex $names 0] x] [dict get $mos [lindex $names 1] x]
}
down_to XMNI1 1 $gate(n1)
down_to XMPI1 1 $gate(n1)
track $gate(n1) [stripe XMNI1 1] [dict get $mos XMPI2 x]

# Source-drain channel
set y_sd1 [expr {$y_small_top + 0.6}]
set y_sd2 [expr {$y_sd1 + 0.6}]
set y_sd3 [expr {$y_sd2 + 0.6}]

# E, D3, D4, Z and OUT share the lowest track
foreach {net from to} {E XMNE XMP3M D3 XMP3D XMN3 D4 XMN4 XMP4D OUT XMNI2 XMPI2} {
    up_to $from 1 $y_sd1
    up_to $to 1 $y_sd1
    track $y_sd1 [stripe $from 1] [stripe $to 1]
}

# XMNZ drains on its west stripe, next to XMP4M
up_to XMP4M 1 $y_sd1
up_to XMNZ 0 $y_sd1
gate_up XMNI1 $y_sd1
gate_up XMPI1 $y_sd1
track $y_sd1 [stripe XMP4M 1] [dict get $mos XMPI1 x]
track $y_sd1 [stripe XMPI2 1] 49.7
pin OUT metal2 49.4 [expr {$y_sd1 - 0.13}] 50.0 [expr {$y_sd1 + 0.13}]

# TAIL2 rises between the pair's sources, away from Z
up_to XMN3 0 $y_sd2
up_to XMN4 0 $y_sd2
set x_tail2 [expr {([stripe XMN3 0] + [stripe XMN4 0]) / 2.0}]
track $y_sd2 [stripe XMN3 0] [stripe XMN4 0]
via2 $x_tail2 $y_sd2

# VDDA to the PMOS sources, the first inverter through its ring
foreach name {XMP3M XMP3D XMP4D XMP4M XMPI2} {
    up_to $name 0 $y_sd3
}
set x_ring_pi1 [expr {[left_edge XMPI1] + 0.265}]
vline $x_ring_pi1 $y_small $y_sd3
via1 $x_ring_pi1 $y_sd3 v
track $y_sd3 $x_vdda [stripe XMPI2 0]
via2 $x_vdda $y_sd3

# First stage
# Units of one 6 um finger, D A B B A D, then the tail in the same ring.
# Inside the row metal2 bars collect A, TAIL and B, with TAIL between A and B.
puts "placing the first stage"
set y_pair [expr {$y_sd3 + 0.6 + 3.9}]
set unit_width [expr {3.29 + 1.67}]
set order {D A B B A D}
set x 0.8
for {set i 0} {$i < 6} {incr i} {
    set role [lindex $order $i]
    set name unit$i
    mos $name n [expr {$x + $unit_width / 2.0}] $y_pair 6 3 1 -1 [expr {$role eq "D" ? "both" : -1}]
    set x [expr {$x + $unit_width}]
}
set tail_width [expr {7 * 2.29 + 1.67}]
mos XMNT n [expr {$x + $tail_width / 2.0}] $y_pair 2 2 7 -1 0
set ys_pair [dict get $mos unit0 ys]
set y_bar_a [expr {$ys_pair + 1.5}]
set y_bar_tail $ys_pair
set y_bar_b [expr {$ys_pair - 1.5}]
set y_bar_vss [expr {$ys_pair + 0.6}]

# tie the dummies' gates to their sources
foreach name {unit0 unit5} {
    set x [dict get $mos $name x]
    rect metal1 [expr {[stripe $name 0] - 0.115}] [expr {[stripe_top $name] - 0.2}] \
        [expr {$x + 0.2}] [expr {[pad_y $name 1] + 0.115}]
}

# collect drains and sources
foreach i {1 2 3 4} {
    set name unit$i
    via1 [stripe $name 0] $y_bar_tail v
    via1 [stripe $name 1] [expr {[lindex $order $i] eq "A" ? $y_bar_a : $y_bar_b}] v
}
for {set k 0} {$k <= 7} {incr k} {
    via1 [stripe XMNT $k] [expr {$k % 2 ? $y_bar_tail : $y_bar_vss}] v
}
track $y_bar_a [stripe unit1 1] [stripe unit4 1]
track $y_bar_b [stripe unit2 1] [stripe unit3 1]
track $y_bar_tail [stripe unit1 0] [stripe XMNT 7]
track $y_bar_vss [stripe XMNT 0] 49.55
via2 49.55 $y_bar_vss

# A and B rise on metal3 from the gate channel
foreach {x_rise y_from y_to} [list 12.0 $gate(a) $y_bar_a 17.7 $gate(b) $y_bar_b] {
    via2 $x_rise $y_from
    via2 $x_rise $y_to
    vline3 $x_rise $y_from $y_to
}

# Channel under the followers: FN, FP and VSSA
set y_fn [expr {$y_pair + 3.9 + 0.6}]
set y_fp [expr {$y_fn + 0.6}]
set y_vss [expr {$y_fp + 0.6}]
foreach i {1 2 3 4} {
    set name unit$i
    gate_bar $name 1
    set y_to [expr {[lindex $order $i] eq "A" ? $y_fp : $y_fn}]
    vline [dict get $mos $name x] [pad_y $name 1] $y_to
    via1 [dict get $mos $name x] $y_to v
}
gate_bar XMNT 1
set x_ring_pair [expr {[left_edge unit0] + 0.265}]
vline $x_ring_pair [expr {$y_pair + 2.0}] $y_vss
via1 $x_ring_pair $y_vss v

# Followers
# Two fingers of 25 um each, side by side about the centre line, each in its
# own well on its source. The wells keep 1.6 um apart.
puts "placing the followers"
set follower_width [expr {2 * 8.29 + 1.67}]
set y_follower [expr {$y_vss + 0.6 + 13.42}]
set x_f1 [expr {$x_mid - 0.8 - $follower_width / 2.0}]
set x_f2 [expr {$x_mid + 0.8 + $follower_width / 2.0}]
mos XMF1 pl $x_f1 $y_follower 25 8 2 -1 both
mos XMF2 pl $x_f2 $y_follower 25 8 2 -1 both
down_to XMF1 0 $y_fp
down_to XMF2 0 $y_fn
down_to XMF1 1 $y_vss
down_to XMF2 1 $y_vss
gate_bar XMF1 1
gate_bar XMF2 1

# Channel above the followers: INN, VDDA, INP and the mirror's drains
set y_inn [expr {$y_follower + 13.42 + 0.6}]
set y_vdd [expr {$y_inn + 0.6}]
set y_inp [expr {$y_vdd + 0.6}]
set y_drain [expr {$y_inp + 0.6}]
foreach {name y} [list XMF1 $y_inp XMF2 $y_inn] {
    vline [dict get $mos $name x] [pad_y $name 1] $y
    via1 [dict get $mos $name x] $y v
}
track $y_inp $x_f1 41.8
track $y_inn 2.0 $x_f2
pin INP metal2 40.8 [expr {$y_inp - 0.13}] 41.8 [expr {$y_inp + 0.13}]
pin INN metal2 2.2 [expr {$y_inn - 0.13}] 2.9 [expr {$y_inn + 0.13}]

# Follower sources and bias
# The long source devices sit above their followers, the IB_DISC diode and
# its copy between them, all in one ring on VDDA.
puts "placing the bias"
set y_mirror [expr {$y_drain + 0.6 + 2.92}]
set long_width [expr {16.29 + 1.67}]
set x 3.08
foreach {name w l} {XMSP 4 16 XMPB 4 2 XMSR 4 2 XMSN 4 16} {
    set width [expr {$l + 0.29 + 1.67}]
    mos $name p [expr {$x + $width / 2.0}] $y_mirror $w $l 1 -1 0
    set x [expr {$x + $width}]
}
foreach name {XMSP XMPB XMSR XMSN} {
    down_to $name 0 $y_vdd
}
track $y_vdd $x_vdda 47.0
via2 $x_vdda $y_vdd
pin VDDA metal2 36.0 [expr {$y_vdd - 0.13}] 37.0 [expr {$y_vdd + 0.13}]

# FP and FN down on metal3 to the followers' sources
foreach {name y_to} [list XMSP $y_fp XMSN $y_fn] {
    set x_drop [stripe $name 1]
    down_to $name 1 $y_drain
    via2 $x_drop $y_drain
    via2 $x_drop $y_to
    vline3 $x_drop $y_to $y_drain
}
track $y_fp [stripe XMF1 0] [dict get $mos unit4 x]
track $y_fn [dict get $mos unit2 x] [stripe XMSN 1]
track $y_vss $x_ring_pair 49.55
via2 49.55 $y_vss

# IB_DISC diode and its copy
foreach name {XMPB XMSR XMSP XMSN} {
    gate_bar $name 1
}
set xd [stripe XMPB 1]
rect metal1 [expr {[dict get $mos XMPB x] + 0.15}] [expr {[dict get $mos XMPB ys] + 0.1}] \
    [expr {$xd + 0.115}] [expr {[pad_y XMPB 1] + 0.115}]
set y_ib [pad_y XMPB 1]
via1 [dict get $mos XMPB x] $y_ib
via1 [dict get $mos XMSR x] $y_ib
track $y_ib [dict get $mos XMPB x] [dict get $mos XMSR x]
pin IB_DISC metal1 22.9 [expr {$y_ib - 0.115}] 23.8 [expr {$y_ib + 0.115}]

# NREF from XMSR over to its riser
set x_nref 32.5
down_to XMSR 1 $y_drain
track $y_drain [stripe XMSR 1] $x_nref
via2 $x_nref $y_drain
via1 $x_nref [pad_y XMNT 1]
via2 $x_nref [pad_y XMNT 1]

# Bias row
# The FREF diode, its two cascaded sinks, the NREF diode and TAIL2's source,
# all gates below on one channel with the source mirror's.
set y_nref [expr {$y_mirror + 2.92 + 0.6}]
set y_fref [expr {$y_nref + 0.6}]
set y_bias [expr {$y_fref + 0.6 + 1.92}]
set row {
    XMFD p 2 16 1 0.6 0
    XMFR1 n 2 2 1 0 -1
    XMFR2 n 2 2 1 0 0
    XMNR n 2 2 1 0 0
    XMT2 n 2 2 5 0 0
}
set x 3.0
foreach {name kind w l nf gap_after source} $row {
    set width [expr {$nf * ($l + 0.29) + 1.67}]
    mos $name $kind [expr {$x + $width / 2.0}] $y_bias $w $l $nf 1 $source
    set x [expr {$x + $width + $gap_after}]
}
foreach name {XMFD XMNR} {
    set xd [stripe $name 1]
    set yp [pad_y $name -1]
    rect metal1 [expr {[dict get $mos $name x] + 0.15}] [expr {$yp - 0.115}] [expr {$xd + 0.115}] [expr {[dict get $mos $name ys] - 0.1}]
}

# NREF and FREF gates
foreach name {XMFR1 XMFR2 XMNR} {
    gate_down $name $y_nref
}
gate_bar XMT2 -1
set x_t2_gate [stripe XMT2 2]
rect metal1 [expr {$x_t2_gate + 0.5}] [expr {$y_nref - 0.13}] [expr {$x_t2_gate + 0.73}] [pad_y XMT2 -1]
via1 [expr {$x_t2_gate + 0.615}] $y_nref v
track $y_nref [dict get $mos XMFR1 x] [expr {$x_t2_gate + 0.615}]
via2 $x_nref $y_nref
vline3 $x_nref [pad_y XMNT 1] $y_nref
gate_down XMFD $y_fref
foreach name {XMSP XMSN} {
    vline [dict get $mos $name x] [pad_y $name 1] $y_fref
    via1 [dict get $mos $name x] $y_fref v
}
track $y_fref [dict get $mos XMFD x] [dict get $mos XMSN x]

# TAIL2 and VSSA bars inside XMT2
set ys_t2 [dict get $mos XMT2 ys]
for {set k 0} {$k <= 5} {incr k} {
    via1 [stripe XMT2 $k] [expr {$k % 2 ? $ys_t2 - 0.5 : $ys_t2 + 0.5}] v
}
track [expr {$ys_t2 - 0.5}] $x_tail2 [stripe XMT2 5]
via2 $x_tail2 [expr {$ys_t2 - 0.5}]
vline3 $x_tail2 $y_sd2 [expr {$ys_t2 - 0.5}]
set x_ring_fr1 [expr {[left_edge XMFR1] + 0.265}]
foreach x [list $x_ring_fr1 [stripe XMFR2 0] [stripe XMNR 0]] {
    via1 $x [expr {$ys_t2 + 0.5}] v
}
track [expr {$ys_t2 + 0.5}] $x_ring_fr1 49.55
via2 49.55 [expr {$ys_t2 + 0.5}]

# Top channel: FRS, FREF and VDDA
set y_frs [expr {$y_bias + 1.92 + 0.6}]
set y_fref_top [expr {$y_frs + 0.6}]
set y_vdda_top [expr {$y_fref_top + 0.6}]
up_to XMFR1 0 $y_frs
up_to XMFR2 1 $y_frs
track $y_frs [stripe XMFR1 0] [stripe XMFR2 1]
up_to XMFR1 1 $y_fref_top
up_to XMFD 1 $y_fref_top
track $y_fref_top [stripe XMFD 1] [stripe XMFR1 1]
up_to XMFD 0 $y_vdda_top
track $y_vdda_top $x_vdda [stripe XMFD 0]
via2 $x_vdda $y_vdda_top
vline3 $x_vdda $y_vdda_foot $y_vdda_top

# VSSA spine on the east edge, from the resistor ring up
rect metal1 49.3 $y_ring_top 49.8 [expr {$y_ring_top + 0.7}]
via1 49.55 [expr {$y_ring_top + 0.45}]
via2 49.55 [expr {$y_ring_top + 0.45}]
vline3 49.55 [expr {$y_ring_top + 0.3}] [expr {$ys_t2 + 0.7}]

pin VSSA metal1 0.7 $y_ring_bottom 1.2 [expr {$y_ring_bottom + 0.23}]

write_and_check $cell $gds_dir
quit -noprompt
