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
# routing needs. The source stripe (0 or nf) is tied to the ring beside it.
set mos [dict create]

proc mos {name kind x y w l nf sided {source 0}} {
    global mos
    set type [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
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
    if {$source == 0} {
        rect locali [expr {$x - $half + 0.23}] [expr {$ys - 0.1}] [stripe $name 0] [expr {$ys + 0.1}]
    } else {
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
# From the bottom: the load resistor array, a gate channel, the small
# devices, a source-drain channel, the input pair, its input tracks and
# the bias mirror. Supplies: VSSA on the resistor ring, VDDA on the mirror.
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
# and end at VSSA at the bottom; each turns through a metal1 jumper where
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

# tie the lower string ends and both dummies to the ring
set x_west [dict get $x_jumper west]
set x_east [dict get $x_jumper east]
rect metal1 [expr {$x_west - 0.125}] $y_ring_bottom [expr {$x_west + 0.125}] [expr {[body_y 2] + 0.125}]
rect metal1 [expr {$x_east - 0.125}] $y_ring_bottom [expr {$x_east + 0.125}] [expr {[body_y 0] + 0.125}]
set k_top [expr {$bodies - 1}]
foreach x [list $x_west $x_east] {
    rect metal1 [expr {$x - 0.125}] [expr {[body_y $k_top] - 0.125}] [expr {$x + 0.125}] [expr {$y_ring_top + 0.23}]
}

# Gate channel
set y_gate_a [expr {$y_ring_top + 0.98}]
set y_shield [expr {$y_gate_a + 0.6}]
set y_gate_b [expr {$y_shield + 0.6}]
set y_gate_c [expr {$y_gate_b + 0.6}]

# bring the string tops up to their tracks
set x_load_a 2.3
set x_load_b 1.6
via1 $x_load_a [body_y [expr {2 * $n_side}]]
rect metal2 [expr {$x_load_a - 0.13}] [body_y [expr {2 * $n_side}]] [expr {$x_load_a + 0.13}] $y_gate_a
via1 $x_load_b [body_y [expr {2 * $n_side - 1}]]
rect metal2 [expr {$x_load_b - 0.13}] [body_y [expr {2 * $n_side - 1}]] [expr {$x_load_b + 0.13}] $y_gate_b

# Small devices
# Clamps and cascodes sit to the west. The second stage's pair lies between
# the two halves of its mirror and next to the first inverter, which keeps
# Z, the slowest node, short.
puts "placing the small devices"
set y_small [expr {$y_gate_c + 0.6 + 2.92}]
set row {
    XMK1 p 0.42 0.5 1.3 1 0
    XMC1 p 4 0.5 1.3 1 0
    XMC2 p 4 0.5 1.3 1 0
    XMK2 p 0.42 0.5 0.6 1 0
    XMN4 n 1 2 0.6 1 0
    XMP4 p 4 0.5 0 1 0
    XMP3 p 4 0.5 0.6 1 0
    XMN3 n 1 2 0.6 1 1
    XMNI1 n 0.42 0.15 0.6 -1 0
    XMPI1 p 0.42 0.15 0.6 -1 0
    XMNI2 n 0.65 0.15 0.6 1 0
    XMPI2 p 1.3 0.15 0.6 1 0
}
set x 0.5
set gaps {}
foreach {name kind w l gap_after sided source} $row {
    set half [expr {($l + 0.29 + 1.67) / 2.0}]
    mos $name $kind [expr {$x + $half}] $y_small $w $l 1 $sided $source
    set x [expr {$x + 2 * $half}]
    lappend gaps [expr {$x + $gap_after / 2.0}]
    set x [expr {$x + $gap_after}]
}
set y_small_top [expr {$y_small + 2.92}]
lassign $gaps gap_k1 - gap_c2 gap_k2

# tie the clamps' drains to their gates, both on VSSA
foreach name {XMK1 XMK2} {
    set xd [stripe $name 1]
    set yp [pad_y $name -1]
    rect metal1 [expr {[dict get $mos $name x] + 0.15}] [expr {$yp - 0.115}] [expr {$xd + 0.115}] [expr {[dict get $mos $name ys] - 0.1}]
}

# take the VSSA gates and the NMOS rings down to the resistor ring
foreach name {XMK1 XMC1 XMC2 XMK2} {
    gate_down $name $y_ring_top 0
}
foreach name {XMN4 XMN3 XMNI1 XMNI2} {
    set x_ring [expr {[left_edge $name] + 0.265}]
    vline $x_ring $y_ring_top [expr {[bottom_edge $name] + 0.5}]
}

# second stage gates
gate_down XMP3 $y_gate_a
gate_down XMP4 $y_gate_b
track $y_gate_a $x_load_a [dict get $mos XMP3 x]
track $y_gate_b $x_load_b [dict get $mos XMP4 x]

# shield A from B with a VSSA track, tied to the VSSA gates that cross it
track $y_shield 2.8 [dict get $mos XMP3 x]
foreach name {XMC1 XMC2 XMK2} {
    via1 [dict get $mos $name x] $y_shield v
}

# mirror gates, and N1 from the first inverter to the second
foreach name {XMN4 XMN3 XMNI2 XMPI2} {
    gate_down $name $y_gate_c
}
track $y_gate_c $gap_k2 [dict get $mos XMN3 x]
down_to XMNI1 1 $y_gate_c
down_to XMPI1 1 $y_gate_c
track $y_gate_c [stripe XMNI1 1] [dict get $mos XMPI2 x]

# Source-drain channel
set y_sd1 [expr {$y_small_top + 0.6}]
set y_sd2 [expr {$y_sd1 + 0.6}]
set y_sd3 [expr {$y_sd2 + 0.6}]
set y_sd4 [expr {$y_sd3 + 0.6}]

# A and B, with their links down to the gate channel
up_to XMK1 0 $y_sd1
up_to XMC1 1 $y_sd1
track $y_sd1 [stripe XMK1 0] [stripe XMC1 1]
vline $gap_k1 $y_gate_a $y_sd1
via1 $gap_k1 $y_gate_a v
via1 $gap_k1 $y_sd1 v
track $y_gate_a $x_load_a $gap_k1
up_to XMC2 1 $y_sd1
up_to XMK2 0 $y_sd1
track $y_sd1 [stripe XMC2 1] [stripe XMK2 0]
vline $gap_c2 $y_gate_b $y_sd1
via1 $gap_c2 $y_gate_b v
via1 $gap_c2 $y_sd1 v

# TAIL2 to the second stage's sources
up_to XMP3 0 $y_sd1
up_to XMP4 0 $y_sd1
track $y_sd1 [stripe XMP3 0] [stripe XMP4 0]
set x_tail2 [expr {([stripe XMP3 0] + [stripe XMP4 0]) / 2.0}]
via2 $x_tail2 $y_sd1

# Z from the second stage to the first inverter, all on the lowest track
up_to XMP3 1 $y_sd1
up_to XMN3 0 $y_sd1
gate_up XMNI1 $y_sd1
gate_up XMPI1 $y_sd1
track $y_sd1 [stripe XMP3 1] [dict get $mos XMPI1 x]

# D from the second stage to the mirror
up_to XMP4 1 $y_sd3
up_to XMN4 1 $y_sd3
track $y_sd3 $gap_k2 [stripe XMP4 1]
vline $gap_k2 $y_gate_c $y_sd3
via1 $gap_k2 $y_gate_c v
via1 $gap_k2 $y_sd3 v

# OUT
up_to XMNI2 1 $y_sd1
up_to XMPI2 1 $y_sd1
track $y_sd1 [stripe XMNI2 1] 49.7
pin OUT metal2 49.4 [expr {$y_sd1 - 0.13}] 50.0 [expr {$y_sd1 + 0.13}]

# VDDA to the inverters, the first through its ring
set x_ring_pi1 [expr {[left_edge XMPI1] + 0.265}]
vline $x_ring_pi1 $y_small $y_sd2
via1 $x_ring_pi1 $y_sd2 v
up_to XMPI2 0 $y_sd2
track $y_sd2 $x_ring_pi1 49.6

# P1 and P2 from the pair, offset from the stripe vias
foreach {name x_offset} {XMC1 -0.5 XMC2 0.5} {
    up_to $name 0 $y_sd4
    set x_drop [expr {[stripe $name 0] + $x_offset}]
    track $y_sd4 [stripe $name 0] $x_drop
    via2 $x_drop $y_sd4
    dict set drops $name $x_drop
}

# Input pair
# Eight units of four 6 um fingers in one row, XMP1 (A) and XMP2 (B) as
# A B B A A B B A, with a two-finger dummy at each end. Inside the row
# three metal2 bars collect TAIL (sources), P1 and P2 (drains).
puts "placing the input pair"
set pair_w 6
set y_pair [expr {$y_sd4 + 0.6 + ($pair_w + 2.19) / 2.0}]
set y_bar_tail [expr {$y_pair + 1.3}]
set y_bar_p1 [expr {$y_pair - 0.1}]
set y_bar_p2 [expr {$y_pair - 1.6}]
set y_inp [expr {$y_pair + $pair_w / 2.0 + 1.7}]
set y_inn [expr {$y_pair + $pair_w / 2.0 + 2.3}]
set order {D A B B A A B B A D}
set row_width 0
foreach role $order {
    set nf [expr {$role eq "D" ? 2 : 4}]
    set row_width [expr {$row_width + $nf * 0.79 + 1.67}]
}
set x [expr {$x_mid - $row_width / 2.0}]
set x_inp_end 0
set x_inn_end 0
for {set i 0} {$i < [llength $order]} {incr i} {
    set role [lindex $order $i]
    set nf [expr {$role eq "D" ? 2 : 4}]
    set half [expr {($nf * 0.79 + 1.67) / 2.0}]
    set name pair$i
    set x [expr {$x + $half}]
    mos $name p $x $y_pair $pair_w 0.5 $nf 0
    gate_bar $name 1
    for {set k 0} {$k <= $nf} {incr k 2} {
        via1 [stripe $name $k] $y_bar_tail v
    }
    set y_top_pad [pad_y $name 1]
    switch $role {
        D {
            via1 $x $y_bar_tail v
            rect metal1 [expr {[stripe $name 0] - 0.115}] [expr {[stripe_top $name] - 0.2}] \
                [expr {$x - 0.625 + 0.1}] [expr {$y_top_pad + 0.115}]
        }
        A {
            for {set k 1} {$k < $nf} {incr k 2} {
                via1 [stripe $name $k] $y_bar_p1 v
            }
            vline $x $y_top_pad $y_inp
            via1 $x $y_inp v
            set x_inp_end $x
        }
        B {
            for {set k 1} {$k < $nf} {incr k 2} {
                via1 [stripe $name $k] $y_bar_p2 v
            }
            vline $x $y_top_pad $y_inn
            via1 $x $y_inn v
            set x_inn_end $x
        }
    }
    set x [expr {$x + $half}]
}
set x_pair_first [stripe pair0 0]
set x_pair_last [stripe pair[expr {[llength $order] - 1}] 2]
track $y_bar_tail $x_pair_first $x_pair_last
track $y_bar_p1 [dict get $drops XMC1] $x_pair_last
track $y_bar_p2 $x_pair_first $x_pair_last
foreach name {XMC1 XMC2} bar [list $y_bar_p1 $y_bar_p2] {
    set x_drop [dict get $drops $name]
    via2 $x_drop $bar
    vline3 $x_drop $y_sd4 $bar
}
track $y_inp 0.3 $x_inp_end
track $y_inn 0.3 $x_inn_end
pin INP metal2 0.0 [expr {$y_inp - 0.13}] 0.6 [expr {$y_inp + 0.13}]
pin INN metal2 0.0 [expr {$y_inn - 0.13}] 0.6 [expr {$y_inn + 0.13}]

# Bias mirror
# XMPS, the IB_DISC diode and XMPT in one row on VDDA, gates joined on a
# metal1 bar below. Sources meet on a metal2 bar above the middle and
# drains on one below it.
puts "placing the bias mirror"
set y_mirror [expr {$y_pair + $pair_w / 2.0 + 2.9 + 3.095}]
set x 0.3
foreach {name nf} {XMPS 6 XMPB 1 XMPT 12} {
    set half [expr {($nf * 2.29 + 1.67) / 2.0}]
    mos $name p [expr {$x + $half}] $y_mirror 4 2 $nf 0
    set x [expr {$x + 2 * $half}]
}
set y_vdda [expr {$y_mirror + 0.9}]
set y_drain [expr {$y_mirror - 0.9}]
set y_bias [pad_y XMPS -1]
rect metal1 0.3 [expr {$y_bias - 0.115}] [expr {$x - 0.3}] [expr {$y_bias + 0.115}]
foreach {name nf} {XMPS 6 XMPB 1 XMPT 12} {
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            via1 [stripe $name $k] $y_vdda v
        } elseif {$name ne "XMPB"} {
            via1 [stripe $name $k] $y_drain v
        }
    }
}
track $y_vdda 0.3 49.6
track $y_drain [stripe XMPS 1] $x_tail2
track $y_drain [stripe XMPT 1] [stripe XMPT 11]

# tie the IB_DISC diode's drain to the gate bar
set x_diode [stripe XMPB 1]
rect metal1 [expr {$x_diode - 0.115}] [expr {$y_bias}] [expr {$x_diode + 0.115}] [expr {$y_mirror - 1.9}]
pin IB_DISC metal1 0.0 [expr {$y_bias - 0.115}] 0.6 [expr {$y_bias + 0.115}]
pin VDDA metal2 0.0 [expr {$y_vdda - 0.13}] 0.6 [expr {$y_vdda + 0.13}]

# TAIL and TAIL2 down to the pair and the second stage
set x_tail [expr {[stripe XMPT 6] + 0.6}]
via2 $x_tail $y_drain
via2 $x_tail $y_bar_tail
vline3 $x_tail $y_bar_tail $y_drain
via2 $x_tail2 $y_drain
vline3 $x_tail2 $y_sd1 $y_drain

# VDDA down the east edge to the inverters
via1 49.6 $y_vdda v
via1 49.6 $y_sd2 v
vline 49.6 $y_sd2 $y_vdda

pin VSSA metal1 0.7 $y_ring_bottom 1.2 [expr {$y_ring_bottom + 0.23}]

write_and_check $cell $gds_dir
quit -noprompt
