# sintrim channel assembly

set cell sintrim_channel
set gds_dir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/gds"}]
puts "assembling $cell"

# Read the blocks as they were written
# readonly keeps every GDS layer of a block, which Magic would otherwise redraw.
gds readonly true
set blocks {}
foreach block {sintrim_disc sintrim_trimdac sintrim_bias sintrim_preamp} {
    if {[file exists $gds_dir/$block.gds]} {
        gds read $gds_dir/$block.gds
        lappend blocks $block
    } else {
        puts "not placed yet: $block"
    }
}
load $cell -force
units microns
snap internal
drc off

# Load the shared drawing procs
source [file join [file dirname [info script]] common.tcl]

proc via4 {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# Stack vias from metal from_level up to metal4 at (x, y)
proc stack {from x y} {
    if {$from <= 1} { via1 $x $y }
    if {$from <= 2} { via2 $x $y }
    via3 $x $y
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
}

# Vertical and horizontal wires of width w centred on a track
proc vwire {layer x y1 y2 {w 0.33}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}
proc hwire {layer y x1 x2 {w 0.26}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc name_net {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
}

# Place a block with its bounding box's lower left at (x, y); keep its offset
proc place {block x y} {
    global offset size
    load $block
    select top cell
    set bb [select bbox]
    load sintrim_channel
    box values $x $y $x $y
    getcell $block
    select clear
    set offset($block) [list [expr {$x - [lindex $bb 0]}] [expr {$y - [lindex $bb 1]}]]
    set size($block) [list [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
    puts [format "placed %s at %.2f %.2f, %.2f x %.2f um" $block $x $y {*}$size($block)]
}

# A block's own x and y in the channel
proc ax {block x} { global offset; return [expr {$x + [lindex $offset($block) 0]}] }
proc ay {block y} { global offset; return [expr {$y + [lindex $offset($block) 1]}] }

# Find a block's port in the channel, as its box
proc port_box {block name} {
    load $block
    # findlabel leaves the box alone unless it starts inside the block
    box values 0 0 0 0
    findlabel $name
    set b [box values]
    load sintrim_channel
    return [list [ax $block [lindex $b 0]] [ay $block [lindex $b 1]] \
        [ax $block [lindex $b 2]] [ay $block [lindex $b 3]]]
}
proc port_y {block name} {
    set b [port_box $block $name]
    return [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
}

# Floorplan, bottom to top: discriminator, trim DAC, bias, preamplifier
# The discriminator sits at the bottom, so that OUT leaves the channel as far
# from IN as the pitch allows; IN stays on the preamplifier's own spine near
# the top. The trim DAC and the bias leave a corridor at the left for IB_DAC.
set gap 2.0
set x_corridor 0.5
set x_blocks 1.35
set disc_height 40.0
set y 0.0
if {"sintrim_disc" in $blocks} {
    place sintrim_disc 0.0 $y
    set disc_height [lindex $size(sintrim_disc) 1]
}
set y [expr {$y + $disc_height + $gap}]
place sintrim_trimdac $x_blocks $y
set y [expr {$y + [lindex $size(sintrim_trimdac) 1] + $gap}]
place sintrim_bias $x_blocks $y
set y [expr {$y + [lindex $size(sintrim_bias) 1] + $gap}]
place sintrim_preamp 0.0 $y
set y_top [expr {$y + [lindex $size(sintrim_preamp) 1]}]
set y_disc_top $disc_height

# Metal4 columns, on the preamplifier's spine tracks
# Each net that reaches the preamplifier rises on its own spine's track, which
# is empty below that spine.
set col(VSSA) [ax sintrim_preamp 35.7]
set col(VDDA) [ax sintrim_preamp 36.5]
set col(VBL) [ax sintrim_preamp 38.1]
set col(PRE) [ax sintrim_preamp 41.3]
set col(IB_KRUM) [ax sintrim_preamp 45.3]
set col(IB_IN) [ax sintrim_preamp 46.1]
set col(IB_CAS) [ax sintrim_preamp 46.9]
set col(IB_DISC) [ax sintrim_bias 22.0]
set col(REF) [ax sintrim_trimdac 1.2]
set y_pre_bottom [ay sintrim_preamp 0.0]

# The nets that the discriminator takes drop onto its own lines, right
# below their columns; without it they stop at its place.
foreach net {PRE REF IB_DISC VDDA VSSA} {
    set y_end($net) $y_disc_top
}
if {"sintrim_disc" in $blocks} {
    set y_end(PRE) [port_y sintrim_disc INP]
    set y_end(REF) [port_y sintrim_disc INN]
    set y_end(IB_DISC) [port_y sintrim_disc IB_DISC]
    set y_end(VDDA) [port_y sintrim_disc VDDA]
    set y_end(VSSA) [port_y sintrim_disc VSSA]
}

# Lowest ends of the preamplifier's spines, where the columns join them
# Each spine is its port, so its lower end is read from the port's box.
foreach net {IB_CAS IB_IN IB_KRUM VBL VDDA VSSA} {
    set spine_bottom($net) [expr {[lindex [port_box sintrim_preamp $net] 1] + 0.2}]
    puts [format "  %s spine from %.3f" $net $spine_bottom($net)]
}

# Join the bias to the preamplifier
puts "wiring the bias"

# IB_CAS and IB_IN run out along their own channels to their columns
set y_cas [ay sintrim_bias 35.1]
hwire metal2 $y_cas [ax sintrim_bias 44.5] [expr {$col(IB_CAS) + 0.19}]
stack 2 $col(IB_CAS) $y_cas
vwire metal4 $col(IB_CAS) $y_cas $spine_bottom(IB_CAS)

set y_in [ay sintrim_bias 18.9]
hwire metal2 $y_in [ax sintrim_bias 34.5] [expr {$col(IB_IN) + 0.19}]
stack 2 $col(IB_IN) $y_in
vwire metal4 $col(IB_IN) $y_in $spine_bottom(IB_IN)

# IB_KRUM and VBL rise beside the bias's own connectors, then cross on metal3
# over the upper PMOS row, which holds no metal3.
set y_krum [ay sintrim_bias 7.9]
set x_krum_up [ax sintrim_bias 30.0]
set y_krum_jog [ay sintrim_bias 38.2]
hwire metal2 $y_krum [ax sintrim_bias 16.9] [expr {$x_krum_up + 0.19}]
stack 2 $x_krum_up $y_krum
vwire metal4 $x_krum_up $y_krum $y_krum_jog
via3 $x_krum_up $y_krum_jog
hwire metal3 $y_krum_jog $x_krum_up $col(IB_KRUM) 0.4
via3 $col(IB_KRUM) $y_krum_jog
vwire metal4 $col(IB_KRUM) $y_krum_jog $spine_bottom(IB_KRUM)

set x_vbl [ax sintrim_bias 1.15]
set y_vbl_jog [ay sintrim_bias 39.0]
vwire metal3 $x_vbl [ay sintrim_bias 26.0] [expr {$y_vbl_jog + 0.2}] 0.42
hwire metal3 $y_vbl_jog [expr {$x_vbl - 0.21}] $col(VBL) 0.4
via3 $col(VBL) $y_vbl_jog
vwire metal4 $col(VBL) $y_vbl_jog $spine_bottom(VBL)

# Run the supplies from the preamplifier's spines down to the discriminator
puts "wiring the supplies"
foreach net {VSSA VDDA} {
    vwire metal4 $col($net) $y_end($net) $spine_bottom($net)
}
stack 1 $col(VSSA) [ay sintrim_bias 26.66]
stack 1 $col(VDDA) [ay sintrim_bias 40.8]

# tap the trim DAC: VSSA on its inverter rail, VDDA on its bottom rail
set y_dac_vss [ay sintrim_trimdac 6.6]
hwire metal2 $y_dac_vss [ax sintrim_trimdac 26.0] [expr {$col(VSSA) + 0.19}] 0.4
stack 2 $col(VSSA) $y_dac_vss
set y_dac_vdd [ay sintrim_trimdac 0.6]
hwire metal1 $y_dac_vdd [ax sintrim_trimdac 28.0] [expr {$col(VDDA) + 0.2}] 0.6
stack 1 $col(VDDA) $y_dac_vdd

# Bring IB_DAC down the left corridor into the trim DAC's pin
puts "wiring IB_DAC, IB_DISC, REF and PRE"
set y_dac_src [ay sintrim_bias 33.7]
set y_dac_dst [ay sintrim_trimdac 23.2]
hwire metal2 $y_dac_src [expr {$x_corridor - 0.13}] [ax sintrim_bias 14.2]
vwire metal2 $x_corridor $y_dac_dst $y_dac_src 0.26
hwire metal2 $y_dac_dst [expr {$x_corridor - 0.13}] [ax sintrim_trimdac 1.0] 0.3

# IB_DISC drops from its channel in the bias to the discriminator
set y_disc [ay sintrim_bias 18.2]
stack 2 $col(IB_DISC) $y_disc
vwire metal4 $col(IB_DISC) $y_end(IB_DISC) $y_disc

# REF drops on metal3 below the trim DAC's own connector
vwire metal3 $col(REF) $y_end(REF) [ay sintrim_trimdac 11.6] 0.4

# PRE drops from the bottom of the preamplifier's OUT spine
vwire metal4 $col(PRE) $y_end(PRE) [ay sintrim_preamp 4.6]

# Tap the discriminator's lines: INP, INN and VDDA on metal2, IB_DISC and
# VSSA on metal1
if {"sintrim_disc" in $blocks} {
    stack 2 $col(PRE) $y_end(PRE)
    via2 $col(REF) $y_end(REF)
    stack 1 $col(IB_DISC) $y_end(IB_DISC)
    stack 2 $col(VDDA) $y_end(VDDA)
    stack 1 $col(VSSA) $y_end(VSSA)
}

# Join AMPIN to IN over the preamplifier on metal5
# AMPIN is the input device's gate; the channel joins it to IN here.
puts "wiring IN"
set y_link [port_y sintrim_preamp AMPIN]
set x_in [ax sintrim_preamp 19.135]
set x_ampin [ax sintrim_preamp 49.3]
foreach x [list $x_in $x_ampin] {
    rect metal4 [expr {$x - 0.59}] [expr {$y_link - 0.59}] [expr {$x + 0.59}] [expr {$y_link + 0.59}]
    via4 $x $y_link
}
hwire metal5 $y_link [expr {$x_in - 0.8}] [expr {$x_ampin + 0.8}] 1.6

# Name the inner nets, so that the extraction keeps the schematic's names
name_net PRE metal4 [expr {$col(PRE) - 0.165}] [expr {$y_pre_bottom - 1.0}] [expr {$col(PRE) + 0.165}] [expr {$y_pre_bottom - 0.5}]
name_net REF metal3 [expr {$col(REF) - 0.2}] [ay sintrim_trimdac 2.0] [expr {$col(REF) + 0.2}] [ay sintrim_trimdac 2.5]
name_net IB_DISC metal4 [expr {$col(IB_DISC) - 0.165}] [ay sintrim_bias 0.0] [expr {$col(IB_DISC) + 0.165}] [ay sintrim_bias 0.5]
name_net IB_DAC metal2 [expr {$x_corridor - 0.13}] [expr {$y_dac_dst + 1.0}] [expr {$x_corridor + 0.13}] [expr {$y_dac_dst + 1.5}]
foreach net {IB_CAS IB_IN IB_KRUM} {
    name_net $net metal4 [expr {$col($net) - 0.165}] [expr {$y_pre_bottom - 1.0}] [expr {$col($net) + 0.165}] [expr {$y_pre_bottom - 0.5}]
}

# Ports, in the order of the schematic
puts "labelling the ports"
set y_in_port [ay sintrim_preamp 140.0]
pin IN metal4 [expr {$x_in - 0.165}] $y_in_port [expr {$x_in + 0.165}] [expr {$y_in_port + 1.0}]
set x_inj [ax sintrim_preamp 44.5]
vwire metal4 $x_inj [lindex [port_box sintrim_preamp INJ] 1] $y_top
pin INJ metal4 [expr {$x_inj - 0.165}] [expr {$y_top - 1.0}] [expr {$x_inj + 0.165}] $y_top
pin VTH metal3 [ax sintrim_trimdac 0.2] [ay sintrim_trimdac 38.0] [ax sintrim_trimdac 0.6] [ay sintrim_trimdac 39.0]
pin IREF metal3 [ax sintrim_bias 1.7] [ay sintrim_bias 17.4] [ax sintrim_bias 2.1] [ay sintrim_bias 18.4]

# ITRIM and the TRIM bits leave at the right edge
set x_right 49.9
set y_itrim [ay sintrim_bias 5.965]
hwire metal2 $y_itrim [ax sintrim_bias 46.0] $x_right 0.36
pin ITRIM metal2 [expr {$x_right - 0.5}] [expr {$y_itrim - 0.18}] $x_right [expr {$y_itrim + 0.18}]
foreach bit {0 1 2 3} y_bit {11.6 10.4 9.2 8.0} x_end {34.2 35.2 36.2 37.2} {
    set y_trim [ay sintrim_trimdac $y_bit]
    hwire metal2 $y_trim [ax sintrim_trimdac $x_end] $x_right 0.3
    pin TRIM$bit metal2 [expr {$x_right - 0.5}] [expr {$y_trim - 0.15}] $x_right [expr {$y_trim + 0.15}]
}
if {"sintrim_disc" in $blocks} {
    pin OUT metal2 {*}[port_box sintrim_disc OUT]
}
pin VBL metal3 [expr {$x_vbl - 0.21}] [ay sintrim_bias 30.0] [expr {$x_vbl + 0.21}] [ay sintrim_bias 31.0]
foreach net {VDDA VSSA} {
    set y_supply [expr {$y_pre_bottom - 1.0}]
    pin $net metal4 [expr {$col($net) - 0.165}] $y_supply [expr {$col($net) + 0.165}] [expr {$y_supply + 0.5}]
}

write_and_check $cell $gds_dir
quit -noprompt
