# sintrim preamplifier layout

set cell sintrim_preamp
set gds_dir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/gds"}]
set cell_dir $gds_dir/sintrim_preamp_cells
puts "drawing $cell"
file delete -force $cell_dir
file mkdir $cell_dir
load $cell -force
units microns
snap internal
drc off

# Load the shared drawing procs
source [file join [file dirname [info script]] common.tcl]

# Read the rectangles of a generated cell, in microns of its own frame
# Magic gives no list of a cell's paint, so the cell is saved and its file read.
proc cell_rects {def} {
    global cell_dir
    if {![file exists $cell_dir/$def.mag]} {
        cellname filepath $def $cell_dir
        writeall force $def
    }
    set rects [dict create]
    set layer ""
    set file [open $cell_dir/$def.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    return $rects
}

proc extent {rects layers} {
    set box {}
    foreach layer $layers {
        if {![dict exists $rects $layer]} { continue }
        foreach r [dict get $rects $layer] {
            if {$box eq {}} { set box $r; continue }
            set box [list [expr {min([lindex $box 0], [lindex $r 0])}] [expr {min([lindex $box 1], [lindex $r 1])}] \
                [expr {max([lindex $box 2], [lindex $r 2])}] [expr {max([lindex $box 3], [lindex $r 3])}]]
        }
    }
    return $box
}

proc shift {r dx dy} {
    return [list [expr {[lindex $r 0] + $dx}] [expr {[lindex $r 1] + $dy}] \
        [expr {[lindex $r 2] + $dx}] [expr {[lindex $r 3] + $dy}]]
}

# Place a kit device with its lower left corner at (x, y) and return its
# rectangles in the top cell's frame
proc place {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set bb [select bbox]
    set dx [expr {round(200 * ($x - [lindex $bb 0])) / 200.0}]
    set dy [expr {round(200 * ($y - [lindex $bb 1])) / 200.0}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    set bb [select bbox]
    select clear
    set rects [cell_rects [instance list celldef $name]]
    set own [extent $rects [lsearch -all -inline -not [dict keys $rects] checkpaint]]
    set ox [expr {[lindex $bb 0] - [lindex $own 0]}]
    set oy [expr {[lindex $bb 1] - [lindex $own 1]}]
    set placed [dict create bbox $bb]
    dict for {layer list} $rects {
        set moved {}
        foreach r $list { lappend moved [shift $r $ox $oy] }
        dict set placed $layer $moved
    }
    return $placed
}

# Terminal stubs: row, net, and x, y of the stub's end on metal2
set stubs {}
proc stub {row net x y} {
    global stubs
    lappend stubs [list $row $net $x $y]
}

# Pick the side of a box that a row faces: its top for face 1, else its bottom
proc face_y {box face} {
    return [expr {$face > 0 ? [lindex $box 3] : [lindex $box 1]}]
}

# Draw a MOS device and bring every terminal out towards its channel
# Each strip runs straight out in metal2, so that even strips take net_even
# and odd strips net_odd. The gates join on a metal1 bar over each copy's
# contacts on the facing side, which leaves the guard ring on the right. The
# ring has contacts on the facing side only and is tapped on the left.
proc mos {row face name type x y net_even net_odd gate ring args} {
    set side [expr {$face > 0 ? "viagt" : "viagb"}]
    set geo [place $name sky130_fd_pr__$type $x $y {*}$args guard 1 $side 100]
    set diffc [expr {[string index $type 0] eq "n" ? "ndiffc" : "pdiffc"}]
    set tapc [expr {[string index $type 0] eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    set ringbox [extent $geo $tapc]
    set ring_y [expr {[face_y $ringbox $face] - $face * 0.085}]
    set ring_left [lindex $ringbox 0]
    set ring_right [lindex $ringbox 2]
    set y_out [face_y [dict get $geo bbox] $face]

    # sort the strips into columns; copies stacked by m share a column
    set columns [dict create]
    foreach r [dict get $geo $diffc] {
        set xc [format %.3f [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]]
        dict lappend columns $xc $r
    }
    set xs [lsort -real [dict keys $columns]]
    set stagger [expr {[llength $xs] > 1 && [lindex $xs 1] - [lindex $xs 0] < 0.55}]
    set index 0
    set ring_done 0
    foreach xc $xs {
        set net [expr {$index % 2 == 0 ? $net_even : $net_odd}]
        set ends {}
        # strips closer than the via pads allow take their vias in turn further in
        set inset [expr {$stagger && $index % 2 == 1 ? 0.68 : 0.18}]
        foreach r [dict get $columns $xc] {
            set y_via [expr {[face_y $r $face] - $face * $inset}]
            via1 $xc $y_via [expr {$stagger ? "h" : "v"}]
            lappend ends $y_via
        }
        set y_far [expr {$face > 0 ? [tcl::mathfunc::min {*}$ends] : [tcl::mathfunc::max {*}$ends]}]
        rect metal2 [expr {$xc - 0.13}] $y_far [expr {$xc + 0.13}] $y_out
        if {$net eq $ring} {
            via1 $xc $ring_y v
            set ring_done 1
        }
        stub $row $net $xc $y_out
        incr index
    }

    # gate bars over each copy's contacts on the facing side; the others are
    # widened to the minimum metal1 area
    set rows [dict create]
    foreach r [dict get $geo polycont] {
        dict lappend rows [format %.3f [lindex $r 1]] $r
    }
    set x_gate [expr {$ring_right + 0.5}]
    set bars {}
    set k 0
    foreach yk [lsort -real [dict keys $rows]] {
        set row_pads [lsort -real -index 0 [dict get $rows $yk]]
        set x1 [expr {[lindex [lindex $row_pads 0] 0] - 0.06}]
        set y1 [expr {[lindex [lindex $row_pads 0] 1] - 0.03}]
        set y2 [expr {[lindex [lindex $row_pads 0] 3] + 0.03}]
        set upper [expr {[incr k] % 2 == 0}]
        if {$upper == ($face > 0)} {
            rect metal1 $x1 $y1 [expr {$x_gate + 0.13}] $y2
            lappend bars [expr {($y1 + $y2) / 2.0}]
        } else {
            set x2 [expr {max([lindex [lindex $row_pads end] 2] + 0.06, $x1 + 0.4)}]
            rect metal1 $x1 $y1 $x2 $y2
        }
    }
    set y_gate [expr {$face > 0 ? [lindex $bars end] : [lindex $bars 0]}]
    rect metal1 [expr {$x_gate - 0.13}] [lindex $bars 0] [expr {$x_gate + 0.13}] [lindex $bars end]
    via1 $x_gate $y_gate v
    rect metal2 [expr {$x_gate - 0.13}] $y_gate [expr {$x_gate + 0.13}] $y_out
    stub $row $gate $x_gate $y_out

    # tap the ring outside its left side
    if {!$ring_done} {
        set x_ring [expr {$ring_left - 0.45}]
        rect metal1 [expr {$x_ring - 0.18}] [expr {$ring_y - 0.115}] [expr {$ring_left + 0.3}] [expr {$ring_y + 0.115}]
        via1 $x_ring $ring_y h
        rect metal2 [expr {$x_ring - 0.13}] $ring_y [expr {$x_ring + 0.13}] $y_out
        stub $row $ring $x_ring $y_out
    }
    return [expr {$x_gate + 0.3}]
}

# Draw a poly resistor of series bodies; both free ends face the channel
proc resistor {row face name x y net_a net_b ring args} {
    set side [expr {$face > 0 ? "viagt" : "viagb"}]
    set geo [place $name sky130_fd_pr__res_high_po_0p35 $x $y {*}$args guard 1 $side 100]
    set ringbox [extent $geo psubdiffcont]
    set ring_y [expr {[face_y $ringbox $face] - $face * 0.085}]
    set y_out [face_y [dict get $geo bbox] $face]
    set ends [dict create]
    foreach r [dict get $geo xpolycontact] {
        dict lappend ends [format %.3f [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]] $r
    }
    set xs [lsort -real [dict keys $ends]]

    # link the bodies alternately, starting on the far side
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set pads [lsort -real -index 1 [dict get $ends [lindex $xs $k]]]
        set near [expr {($k % 2 == 1) == ($face > 0)}]
        if {$near} {
            set y2 [expr {[lindex [lindex $pads 1] 3] - 0.05}]
            rect metal1 [expr {[lindex $xs $k] - 0.125}] [expr {$y2 - 0.5}] [expr {[lindex $xs $k+1] + 0.125}] $y2
        } else {
            set y1 [expr {[lindex [lindex $pads 0] 1] + 0.05}]
            rect metal1 [expr {[lindex $xs $k] - 0.125}] $y1 [expr {[lindex $xs $k+1] + 0.125}] [expr {$y1 + 0.5}]
        }
    }

    # free ends of the first and last bodies
    foreach xc [list [lindex $xs 0] [lindex $xs end]] net [list $net_a $net_b] {
        set pad [face_y [lindex [lsort -real -index 1 [dict get $ends $xc]] [expr {$face > 0 ? 1 : 0}]] $face]
        set y_via [expr {$pad - $face * 0.3}]
        via1 $xc $y_via v
        rect metal2 [expr {$xc - 0.13}] $y_via [expr {$xc + 0.13}] $y_out
        stub $row $net $xc $y_out
    }
    set x_ring [expr {([lindex $xs 1] + [lindex $xs 2]) / 2.0}]
    via1 $x_ring $ring_y h
    rect metal2 [expr {$x_ring - 0.13}] $ring_y [expr {$x_ring + 0.13}] $y_out
    stub $row $ring $x_ring $y_out
    return [lindex [dict get $geo bbox] 2]
}

# Draw a MIM capacitor; both plates come down to stubs below it
# The bottom plate leaves on a metal3 tab at its right, the top plate on a
# metal4 tab at its left, dropped to metal2 below the plate.
proc mim {row face name x y top bottom args} {
    set geo [place $name sky130_fd_pr__cap_mim_m3_1 $x [expr {$y + 1.9}] {*}$args]
    set plate [extent $geo metal3]
    set cap [extent $geo mimcap]
    set y_stub [expr {[lindex $cap 1] - 1.75}]
    set x_bottom [expr {[lindex $plate 2] - 0.3}]
    rect metal3 [expr {$x_bottom - 0.3}] [expr {$y_stub - 0.25}] [expr {$x_bottom + 0.3}] [lindex $plate 1]
    via2 $x_bottom $y_stub
    stub $row $bottom $x_bottom $y_stub

    # the top plate's landing keeps 1.34 um of metal3 clearance from the MIM
    set contact [extent $geo mimcapcontact]
    set x_top [expr {[lindex $contact 0] + 0.4}]
    rect metal4 [expr {$x_top - 0.165}] $y_stub [expr {$x_top + 0.165}] [expr {[lindex $contact 1] + 0.2}]
    rect metal3 [expr {$x_top - 0.3}] [expr {$y_stub - 0.25}] [expr {$x_top + 0.3}] [expr {$y_stub + 0.2}]
    via3 $x_top $y_stub
    via2 $x_top $y_stub
    stub $row $top $x_top $y_stub
    return [lindex [dict get $geo bbox] 2]
}

# Floorplan
# Rows of devices, bottom to top, left to right. A row faces up (1) or down
# (-1) onto its routing channel of metal3 tracks, and two rows facing each
# other share one. Each device entry gives the nets of its even strips, odd
# strips, gate and guard ring.
set rows {
    {1 {
        {mos xm5 nfet_01v8 VSSA OUT CASG VSSA {w 0.5 l 8 nf 3 m 2}}
        {mos xm5d nfet_01v8 VSSA IB_CAS IB_CAS VSSA {w 0.5 l 8 nf 1}}
        {mos xsun nfet_01v8 VSSA SUZ SUY VSSA {w 0.42 l 1 nf 1}}
    }}
    {-1 {
        {mos xm6b nfet_01v8 VSSA CASN IB_CAS VSSA {w 0.5 l 8 nf 1}}
        {mos xm6a nfet_01v8 CASN VCASP IB_CAS VSSA {w 0.5 l 8 nf 1}}
        {mos xmkn nfet_01v8 VSSA KRUM KRUM VSSA {w 1 l 8 nf 1}}
        {mos xmkt nfet_01v8 VSSA KS KRUM VSSA {w 1 l 8 nf 1}}
    }}
    {1 {
        {mos xrf1 nfet_01v8 IB_IN RF1 VDDA VSSA {w 1 l 20 nf 1}}
        {mos xrf2 nfet_01v8 RF2 RF1 VDDA VSSA {w 1 l 20 nf 1}}
    }}
    {-1 {
        {mos xrf3 nfet_01v8 RF2 RF3 VDDA VSSA {w 1 l 20 nf 1}}
        {mos xrf4 nfet_01v8 RF4 RF3 VDDA VSSA {w 1 l 20 nf 1}}
    }}
    {1 {
        {mos xrf5 nfet_01v8 RF4 FOLDG VDDA VSSA {w 1 l 20 nf 1}}
        {mos xm7a pfet_01v8 VDDA CASB VCASP VDDA {w 0.42 l 20 nf 1}}
    }}
    {-1 {
        {mos xm7b pfet_01v8 CASB VCASP VCASP VDDA {w 0.42 l 20 nf 1}}
        {mos xmkd pfet_01v8 VDDA IB_KRUM IB_KRUM VDDA {w 1 l 8 nf 1}}
        {mos xmkm pfet_01v8 VDDA KRUM IB_KRUM VDDA {w 1 l 8 nf 1}}
    }}
    {1 {
        {mos xccg nfet_01v8 VSSA VSSA CASG VSSA {w 10.5 l 20 nf 1}}
        {mos xckr nfet_01v8 VSSA VSSA KRUM VSSA {w 10 l 6 nf 1}}
        {mos xcch nfet_01v8 VSSA VSSA CASG VSSA {w 3 l 10 nf 1}}
    }}
    {-1 {
        {resistor xrc IB_CAS CASG VSSA {w 0.35 l 14.425 nx 24}}
        {mos xcfg pfet_01v8 FOLDG FOLDG VDDA FOLDG {w 18 l 20 nf 1}}
    }}
    {1 {
        {mos xmpd_a pfet_01v8 VDDA KD KD VDDA {w 6 l 16 nf 1}}
        {mos xmpl_a pfet_01v8 VDDA LC KD VDDA {w 6 l 16 nf 1}}
        {mos xsu1 pfet_01v8 VDDA SUA FOLDG VDDA {w 0.42 l 1 nf 1}}
        {mos xsu2 pfet_01v8 SUA SUY KD VDDA {w 0.42 l 1 nf 1}}
    }}
    {-1 {
        {mos xmpl_b pfet_01v8 VDDA LC KD VDDA {w 6 l 16 nf 1}}
        {mos xmpd_b pfet_01v8 VDDA KD KD VDDA {w 6 l 16 nf 1}}
        {mos xsup pfet_01v8 VDDA SUZ SUY VDDA {w 0.42 l 1 nf 1}}
        {mos xsuk nfet_01v8 VSSA KD SUZ VSSA {w 0.42 l 1 nf 1}}
    }}
    {1 {
        {mos xm2 pfet_01v8 VDDA FOLD FOLDG VDDA {w 1 l 8 nf 3 m 7}}
        {mos xm2d pfet_01v8 VDDA IB_IN IB_IN VDDA {w 1 l 8 nf 1}}
        {mos xm1 nfet_01v8 ND VSSA AMPIN VSSA {w 5 l 0.3 nf 4}}
        {mos xm3 pfet_01v8 OUT FOLD VCASP VDDA {w 4 l 0.15 nf 1}}
    }}
    {-1 {
        {mos xsuf nfet_01v8 VSSA FOLDG SUZ VSSA {w 0.42 l 1 nf 1}}
        {mos xkdum_l nfet_01v8 VSSA VSSA VSSA VSSA {w 4 l 1 nf 2}}
        {mos xmka_l nfet_01v8 KS IN VBL VSSA {w 4 l 1 nf 2}}
        {mos xmkb_l nfet_01v8 KS KD OUT VSSA {w 4 l 1 nf 2}}
        {mos xmkb_r nfet_01v8 KS KD OUT VSSA {w 4 l 1 nf 2}}
        {mos xmka_r nfet_01v8 KS IN VBL VSSA {w 4 l 1 nf 2}}
        {mos xkdum_r nfet_01v8 VSSA VSSA VSSA VSSA {w 4 l 1 nf 2}}
        {mos xmnc nfet_01v8_lvt ND FOLD CASG VSSA {w 2.5 l 0.5 nf 4}}
    }}
    {1 {
        {mos xol pfet_01v8 VDDA OVY IB_KRUM VDDA {w 1 l 8 nf 1}}
        {mos xos1 pfet_01v8 VDDA OVA IB_KRUM VDDA {w 1 l 8 nf 1}}
        {mos xos2 pfet_01v8 OVA OVX IB_KRUM VDDA {w 1 l 8 nf 1}}
        {mos xod nfet_01v8 VSSA OVY KS VSSA {w 0.42 l 1 nf 1}}
        {mos xox pfet_01v8 OVX KD OVY VDDA {w 0.42 l 0.5 nf 1}}
    }}
    {-1 {
        {mim xcf IN OUT {w 3 l 3}}
        {mim xci IN INJ {w 2.1 l 2.1}}
        {mos xmpc pfet_01v8 LC IN VSSA LC {w 0.42 l 1 nf 1}}
        {mim xcl OUT VSSA {w 2 l 2}}
        {mim xsuc SUY VSSA {w 4 l 4}}
        {mos xccp pfet_01v8 VDDA VDDA VCASP VDDA {w 4 l 8 nf 2}}
    }}
}
set ports {IN AMPIN INJ OUT VBL IB_IN IB_CAS IB_KRUM VDDA VSSA}
set gap 1.3
set row_gap 1.4
set x_left 0.8
set x_shift 0.65
set track_pitch 0.66

# IN and LC take an outer track beside a VSSA shield track and OUT the far
# one, because coupling from IN to OUT adds to Cf and lowers the gain, and
# any coupling to VDDA or a net that follows it puts a supply step onto IN.
# LC counts as IN here, since XMPC passes every charge on LC through to IN.
# The first quiet net of a channel that holds VSSA takes VSSA's own track as
# its shield. AMPIN, at the bottom of its channel, is shielded on both sides.
set quiet {IN LC AMPIN}
set follow {IB_IN IB_KRUM FOLDG VCASP OVA OVX CASB SUA}
set double {AMPIN}
set loud {OUT}
set spine_pitch 0.8

# Spines kept off the right-hand group
# IN's spine sits among its own devices and the channel assembly lands on it
# at this x. LC and CASG run up the left edge. CASG leaves its slot in the
# group empty, so that the other spines keep their places and nothing passes
# the channel assembly's AMPIN landing.
set own_spines {IN 19.135 LC 1.2 CASG 2.6}
set held_slots {CASG}

# Quiet net that takes VSSA's own track beside it, if any
proc sharer {nets} {
    global quiet
    if {"VSSA" ni $nets || ![routed VSSA]} { return "" }
    foreach net $quiet {
        if {$net in $nets && [routed $net]} { return $net }
    }
    return ""
}

# Nets that a floorplan entry brings to its channel
proc entry_nets {entry} {
    switch [lindex $entry 0] {
        mos { return [lrange $entry 3 6] }
        resistor { return [lrange $entry 2 4] }
        mim { return [lrange $entry 2 3] }
    }
}

# Give each row its channel: a row facing down shares the channel of an
# upward row just below it
set row_count [llength $rows]
set channel_of {}
set sequence {}
set channel_count 0
set open -1
for {set r 0} {$r < $row_count} {incr r} {
    set face [lindex $rows $r 0]
    if {$face < 0} {
        if {$open >= 0} {
            lappend channel_of $open
            set open -1
        } else {
            lappend sequence [list channel $channel_count]
            lappend channel_of $channel_count
            incr channel_count
        }
        lappend sequence [list row $r]
    } else {
        if {$open >= 0} { set open -1 }
        lappend sequence [list row $r]
        lappend sequence [list channel $channel_count]
        lappend channel_of $channel_count
        set open $channel_count
        incr channel_count
    }
}
set terminals [dict create]
set channel_nets [dict create]
for {set c 0} {$c < $channel_count} {incr c} { dict set channel_nets $c {} }
for {set r 0} {$r < $row_count} {incr r} {
    set c [lindex $channel_of $r]
    foreach entry [lindex $rows $r 1] {
        foreach net [entry_nets $entry] {
            dict incr terminals $net
            dict set channel_nets $c [lsort -unique [concat [dict get $channel_nets $c] $net]]
        }
    }
}

# A net is routed if it has two stubs or is a port; single-stub inner
# nodes such as the middle strip of a shared diffusion are left alone.
proc routed {net} {
    global terminals ports
    return [expr {[dict get $terminals $net] > 1 || $net in $ports}]
}

# Place the rows and channels in sequence
set y 0.0
set channel_y [dict create]
set last ""
foreach item $sequence {
    lassign $item kind index
    if {$kind eq "channel"} {
        set count 0
        set nets [dict get $channel_nets $index]
        foreach net $nets {
            if {![routed $net]} { continue }
            incr count
            if {$net in $quiet && $net ne [sharer $nets]} { incr count [expr {$net in $double ? 2 : 1}] }
        }
        set height [expr {max($count, 1) * $track_pitch + 0.5}]
        dict set channel_y $index [list $y [expr {$y + $height}]]
        set y [expr {$y + $height}]
        set last channel
        continue
    }
    if {$last eq "row"} { set y [expr {$y + $row_gap}] }
    set r $index
    set face [lindex $rows $r 0]
    puts "placing row $r"

    # downward rows are shifted so that their strips miss those of the row facing them
    set x [expr {$face > 0 ? $x_left : $x_left + $x_shift}]
    set top $y
    foreach entry [lindex $rows $r 1] {
        set kind [lindex $entry 0]
        set name [lindex $entry 1]
        switch $kind {
            mos {
                lassign $entry kind name type even odd gate ring params
                set right [mos $r $face $name $type $x $y $even $odd $gate $ring {*}$params]
            }
            resistor {
                lassign $entry kind name a b ring params
                set right [resistor $r $face $name $x $y $a $b $ring {*}$params]
            }
            mim {
                lassign $entry kind name top_net bottom_net params
                set right [mim $r $face $name $x $y $top_net $bottom_net {*}$params]
            }
        }
        select cell $name
        set bb [select bbox]
        select clear
        set top [expr {max($top, [lindex $bb 3])}]
        set x [expr {max($right, [lindex $bb 2]) + $gap}]
    }
    puts [format "  row %d: %.2f um wide, %.2f um tall" $r [expr {$x - $gap}] [expr {$top - $y}]]
    set y $top
    set last row
}

# Spines in metal4 join a net's tracks across channels and carry the ports
select top cell
set x_right [lindex [select bbox] 2]
set spined {}
dict for {net n} $terminals {
    if {![routed $net]} { continue }
    set seen 0
    dict for {c nets} $channel_nets { if {$net in $nets} { incr seen } }
    if {$seen > 1 || $net in $ports} { lappend spined $net }
}
set spine_x [dict create]
set k 0
foreach net [lsort $spined] {
    if {[dict exists $own_spines $net]} {
        dict set spine_x $net [dict get $own_spines $net]
        if {$net in $held_slots} { incr k }
        continue
    }
    dict set spine_x $net [expr {$x_right - 0.4 - $spine_pitch * $k}]
    incr k
}

# Route each channel
puts "routing [llength $stubs] stubs"
set spine_y [dict create]
set shield_tracks {}
set conflicts 0
for {set c 0} {$c < $channel_count} {incr c} {
    lassign [dict get $channel_y $c] y_low y_high
    set mine {}
    foreach s $stubs {
        lassign $s row net x y0
        if {![routed $net]} { continue }
        if {[lindex $channel_of $row] == $c} { lappend mine [list $row $net $x $y0 [lindex $rows $row 0]] }
    }

    # order the tracks so that stubs from above take the upper ones
    set score [dict create]
    foreach s $mine {
        lassign $s row net x y0 side
        dict incr score $net [expr {-$side}]
    }
    set order [lsort -command {apply {{a b} {
        upvar 1 score score
        return [expr {[dict get $score $a] - [dict get $score $b]}]
    }}} [dict keys $score]]

    # a quiet net takes the outer track on the side that its stubs come from,
    # and a loud one the track furthest from it on the side of its own stubs
    foreach net $quiet {
        if {![dict exists $score $net]} { continue }
        set order [lsearch -all -inline -not -exact $order $net]
        set up [expr {[dict get $score $net] >= 0}]
        foreach other $loud {
            if {![dict exists $score $other]} { continue }
            set order [lsearch -all -inline -not -exact $order $other]
            # stay on the side of the loud net's own stubs, so that no stub
            # crosses the channel against another
            set k 0
            foreach name $order {
                if {$up ? [dict get $score $name] >= 0 : [dict get $score $name] > 0} { break }
                incr k
            }
            set order [linsert $order $k $other]
        }
        if {$up} { lappend order $net } else { set order [linsert $order 0 $net] }
    }

    # move VSSA beside its quiet net, on the inner side
    set shared [sharer [dict keys $score]]
    if {$shared ne ""} {
        set order [lsearch -all -inline -not -exact $order VSSA]
        set at [lsearch -exact $order $shared]
        set order [linsert $order [expr {$at == 0 ? 1 : $at}] VSSA]
    }

    # move KD beside VDDA
    # KD must follow a VDDA step, and every femtofarad it has to a quiet net
    # makes it lag and puts the difference through the mirror onto IN.
    # KD takes the side of VDDA whose other neighbour follows VDDA too.
    if {"KD" in $order && "VDDA" in $order} {
        set order [lsearch -all -inline -not -exact $order KD]
        set at [lsearch -exact $order VDDA]
        set above [lindex $order [expr {$at + 1}]]
        if {$above ni $follow && $at > 0 && [lindex $order [expr {$at - 1}]] in $follow} {
            set order [linsert $order $at KD]
        } else {
            set order [linsert $order [expr {$at + 1}] KD]
        }
    }

    set track [dict create]
    set guards [dict create]
    set k 0
    foreach net $order {
        set guard [expr {$net in $quiet && $net ne $shared}]
        set first [expr {$k == 0}]
        if {$guard && (!$first || $net in $double)} {
            dict lappend guards $net [expr {$y_low + 0.4 + $track_pitch * $k}]
            incr k
        }
        dict set track $net [expr {$y_low + 0.4 + $track_pitch * $k}]
        if {[info exists ::env(PREAMP_DEBUG)]} { puts "  channel $c track $net at [dict get $track $net]" }
        incr k
        if {$guard && ($first || $net in $double)} {
            dict lappend guards $net [expr {$y_low + 0.4 + $track_pitch * $k}]
            incr k
        }
    }
    if {$shared ne ""} {
        dict lappend guards $shared [dict get $track VSSA]
    }

    set spans [dict create]
    set drawn {}
    foreach s $mine {
        lassign $s row net x y0 side
        set yt [dict get $track $net]
        rect metal2 [expr {$x - 0.13}] [expr {min($y0, $yt)}] [expr {$x + 0.13}] [expr {max($y0, $yt)}]
        via2 $x $yt
        foreach d $drawn {
            lassign $d n2 x2 ya yb
            if {$n2 ne $net && abs($x2 - $x) < 0.42 && min($yb, max($y0, $yt)) > max($ya, min($y0, $yt)) - 0.2} {
                puts "  conflict in channel $c: $net and $n2 at x $x"
                incr conflicts
            }
        }
        lappend drawn [list $net $x [expr {min($y0, $yt)}] [expr {max($y0, $yt)}]]
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        if {[dict exists $spine_x $net]} {
            lappend xs [dict get $spine_x $net]
            via3 [dict get $spine_x $net] [dict get $track $net]
            dict lappend spine_y $net [dict get $track $net]
        }
        set yt [dict get $track $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.19, $x1 + 0.9)}]
        rect metal3 $x1 [expr {$yt - 0.165}] $x2 [expr {$yt + 0.165}]

        # name inner nets, so that the extraction keeps the schematic's names
        if {$net ni $ports} {
            box values $x1 [expr {$yt - 0.165}] [expr {$x1 + 0.4}] [expr {$yt + 0.165}]
            label $net FreeSans 0.2 0 0 0 c metal3
        }

        # shield tracks, run on to the VSSA spine
        if {![dict exists $guards $net]} { continue }
        set x_vss [dict get $spine_x VSSA]
        foreach yg [dict get $guards $net] {
            set g1 [expr {min($x1, $x_vss - 0.21) - 0.3}]
            if {$net eq "IN"} { set g1 [expr {min($g1, [dict get $spine_x IN] - 1.15)}] }
            set g2 [expr {max($x2, $x_vss + 0.21)}]
            rect metal3 $g1 [expr {$yg - 0.165}] $g2 [expr {$yg + 0.165}]
            via3 $x_vss $yg
            dict lappend spine_y VSSA $yg
            lappend shield_tracks [list $net $yg]
        }
    }
}
puts "stub conflicts: $conflicts"

# AMPIN's pin is level with IN's lowest track
# The channel assembly joins AMPIN to IN on metal5 at the height of AMPIN's
# pin, and lands on IN's spine there, so AMPIN's spine climbs to meet it.
set y_link [tcl::mathfunc::min {*}[dict get $spine_y IN]]
dict for {net ys} $spine_y {
    set xs [dict get $spine_x $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
    if {$net eq "AMPIN"} {
        rect metal4 [expr {$xs - 0.15}] $y1 [expr {$xs + 0.15}] [expr {$y_link + 0.5}]
        pin $net metal4 [expr {$xs - 0.15}] [expr {$y_link - 0.5}] [expr {$xs + 0.15}] [expr {$y_link + 0.5}]
    } elseif {$net in $ports} {
        pin $net metal4 [expr {$xs - 0.15}] $y1 [expr {$xs + 0.15}] [expr {max($y2, $y1 + 1.0)}]
    } else {
        rect metal4 [expr {$xs - 0.15}] $y1 [expr {$xs + 0.15}] $y2
    }
}

# Shield the spines of IN and LC
# Metal4 VSSA lines run beside a spine, and metal3 VSSA lies under it where
# it crosses a row. LC has a line on its right only, since it runs at the
# edge. IN's lines break where the channel assembly's metal4 landing for the
# AMPIN link sits on its spine.
foreach {net sides} {IN {-1 1} LC {1}} {
    set x_spine [dict get $spine_x $net]
    set guard_ys [lsort -real [lmap g $shield_tracks { expr {[lindex $g 0] eq $net ? [lindex $g 1] : [continue]} }]]
    set y_low [expr {[lindex $guard_ys 0] - 0.165}]
    set y_high [expr {[lindex $guard_ys end] + 0.165}]
    set pieces [list [list $y_low $y_high]]
    if {$net eq "IN"} {
        set pieces [list [list $y_low [expr {$y_link - 0.95}]] [list [expr {$y_link + 0.95}] $y_high]]
    }
    set vias {}
    foreach side $sides {
        set xs [expr {$x_spine + $side * 0.65}]
        foreach piece $pieces {
            lassign $piece y1 y2
            if {$y2 - $y1 < 0.5} { continue }
            rect metal4 [expr {$xs - 0.15}] $y1 [expr {$xs + 0.15}] $y2
        }
        foreach yg $guard_ys {
            if {$net ne "IN" || abs($yg - $y_link) > 1.2} { via3 $xs $yg }
        }
    }

    # metal3 under the spine in the rows between its lowest and highest channel
    set x1 [expr {$x_spine - ([llength $sides] > 1 ? 0.85 : 0.3)}]
    set x2 [expr {$x_spine + 0.85}]
    set span {}
    for {set c 0} {$c < $channel_count} {incr c} {
        if {$net in [dict get $channel_nets $c]} { lappend span $c }
    }
    for {set c [lindex $span 0]} {$c < [lindex $span end]} {incr c} {
        set y1 [expr {[lindex [dict get $channel_y $c] 1] + 0.25}]
        set y2 [expr {[lindex [dict get $channel_y [expr {$c + 1}]] 0] - 0.1}]
        rect metal3 $x1 $y1 $x2 $y2
        foreach side $sides {
            set xs [expr {$x_spine + $side * 0.65}]
            for {set yv [expr {$y1 + 0.5}]} {$yv < $y2 - 0.4} {set yv [expr {$yv + 2.0}]} {
                if {$net ne "IN" || abs($yv - $y_link) > 1.2} { via3 $xs $yv }
            }
        }
    }
}

write_and_check $cell $gds_dir
quit -noprompt
