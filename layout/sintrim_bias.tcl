# sintrim bias layout

set cell sintrim_bias
set gds_dir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/gds"}]
puts "drawing $cell"
load $cell -force
units microns
snap internal
drc off

# Load the shared drawing procs
source [file join [file dirname [info script]] common.tcl]

# Rectangle in a device's frame: v runs from the device centre y0 towards
# its outputs, which is up for dir 1 and down for dir -1
proc vrect {layer y0 dir x1 v1 x2 v2} {
    rect $layer $x1 [expr {$y0 + $dir * $v1}] $x2 [expr {$y0 + $dir * $v2}]
}

proc supply_side {dir} {
    return [expr {$dir > 0 ? "viagb" : "viagt"}]
}

# Draw a 50 nA stack: L 3 mirror device, L 0.5 cascode above it (along dir)
# A master ties both drains to their gates; a copy runs its drain to y_out.
proc stack_50n {name x y dir {y_out {}}} {
    set side [supply_side $dir]
    device ${name}_m sky130_fd_pr__nfet_01v8 $x $y 0 w 2 l 3 nf 1 guard 1 $side 100
    device ${name}_c sky130_fd_pr__nfet_01v8 [expr {$x + 1.0}] [expr {$y + $dir * 4.04}] 0 \
        w 2 l 0.5 nf 1 guard 1

    # tie the source and both guard rings to VSSA
    vrect metal1 $y $dir [expr {$x - 2.1}] -1.0 [expr {$x - 1.53}] 0.3
    vrect metal1 $y $dir [expr {$x - 2.1}] -1.9 [expr {$x - 1.87}] -1.0
    vrect locali $y $dir [expr {$x + 0.4}] 1.75 [expr {$x + 0.7}] 2.25

    # join the mirror drain to the cascode source
    vrect metal1 $y $dir [expr {$x + 1.53}] -0.3 [expr {$x + 2.2}] 0.3
    vrect metal1 $y $dir [expr {$x + 1.93}] -0.3 [expr {$x + 2.2}] 4.34
    vrect metal1 $y $dir [expr {$x + 1.28}] 3.74 [expr {$x + 2.2}] 4.34

    # tap both gates onto their rails
    via1 $x [expr {$y - $dir * 1.275}]
    via1 [expr {$x + 1.0}] [expr {$y + $dir * 5.315}]

    if {$y_out eq ""} {
        vrect metal1 $y $dir [expr {$x + 1.3}] -1.39 [expr {$x + 1.76}] -0.9
        vrect metal1 $y $dir [expr {$x + 0.49}] 4.94 [expr {$x + 0.9}] 5.43
    } else {
        vrect metal1 $y $dir [expr {$x + 0.07}] 3.74 [expr {$x + 0.72}] 4.34
        rect metal1 [expr {$x + 0.07}] [expr {$y + $dir * 3.74}] [expr {$x + 0.3}] [expr {$y_out + $dir * 0.18}]
        via1 [expr {$x + 0.185}] $y_out v
    }
}

# Draw an 8 nA stack: L 7.5 mirror device, small cascode over its right end
proc stack_8n {name x y dir {y_out {}}} {
    set side [supply_side $dir]
    device ${name}_m sky130_fd_pr__nfet_01v8 $x $y 0 w 1.5 l 7.5 nf 1 guard 1 $side 100
    device ${name}_c sky130_fd_pr__nfet_01v8 [expr {$x + 3.5}] [expr {$y + $dir * 3.09}] 0 \
        w 0.6 l 0.5 nf 1 guard 1

    # tie the source and both guard rings to VSSA
    vrect metal1 $y $dir [expr {$x - 4.35}] -0.75 [expr {$x - 3.78}] 0.3
    vrect metal1 $y $dir [expr {$x - 4.35}] -1.65 [expr {$x - 4.12}] -0.75
    vrect locali $y $dir [expr {$x + 3.3}] 1.55 [expr {$x + 3.7}] 2.05

    # join the mirror drain to the cascode source
    vrect metal1 $y $dir [expr {$x + 3.78}] -0.3 [expr {$x + 4.43}] 0.3
    vrect metal1 $y $dir [expr {$x + 4.2}] -0.3 [expr {$x + 4.43}] 3.39
    vrect metal1 $y $dir [expr {$x + 3.78}] 2.79 [expr {$x + 4.43}] 3.39

    # tap both gates onto their rails
    via1 $x [expr {$y - $dir * 1.025}]
    via1 [expr {$x + 3.5}] [expr {$y + $dir * 3.665}]

    if {$y_out eq ""} {
        vrect metal1 $y $dir [expr {$x + 3.55}] -1.14 [expr {$x + 4.01}] -0.65
        vrect metal1 $y $dir [expr {$x + 2.99}] 3.29 [expr {$x + 3.4}] 3.78
    } else {
        vrect metal1 $y $dir [expr {$x + 2.57}] 2.79 [expr {$x + 3.22}] 3.39
        rect metal1 [expr {$x + 2.57}] [expr {$y + $dir * 2.79}] [expr {$x + 2.8}] [expr {$y_out + $dir * 0.18}]
        via1 [expr {$x + 2.685}] $y_out v
    }
}

# Draw a 10 nA PMOS unit, gate towards dir; a diode if y_out is empty
proc unit_10n {name x y dir {y_out {}}} {
    set side [supply_side $dir]
    device $name sky130_fd_pr__pfet_01v8 $x $y 0 w 4 l 3 nf 1 guard 1 $side 100
    vrect metal1 $y $dir [expr {$x - 2.1}] -2.0 [expr {$x - 1.53}] 0.3
    vrect metal1 $y $dir [expr {$x - 2.1}] -2.945 [expr {$x - 1.87}] -2.0
    via1 $x [expr {$y + $dir * 2.32}]
    if {$y_out eq ""} {
        vrect metal1 $y $dir [expr {$x + 1.3}] 1.9 [expr {$x + 1.76}] 2.435
    } else {
        vrect metal1 $y $dir [expr {$x + 1.53}] -0.3 [expr {$x + 2.18}] 0.3
        rect metal1 [expr {$x + 1.95}] [expr {$y - $dir * 0.3}] [expr {$x + 2.18}] [expr {$y_out - $dir * 0.18}]
        via1 [expr {$x + 2.065}] $y_out v
    }
}

# Draw a horizontal metal2 line of 0.26 um
proc hline {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Floorplan, bottom to top
# NK: three Krummenacher masters and the second Ikrum copy
# NC: the 8 nA stacks, outputs up into channel NBC
# NB: 50 nA stacks, outputs up into channel NAB
# NA: 50 nA stacks turned over, outputs down into channel NAB
# P2, P1: PMOS units facing each other across channel PA
# The MIM lies over NA and NB, clear of the metal3 connectors at both edges.
set x_pdac 0.35
set x_vbl 1.15
set x_iref 1.9
set x_pbias 42.6
set x_kcas 43.3

set y_nk -4.5
set y_nc 2.3
set y_nb 11.0
set y_na 24.8
set y_p2 30.4
set y_p1 37.9

set t_kcas 7.2
set t_krum 7.9
set t_pdac_n 8.6
set t_pbias 17.5
set t_disc 18.2
set t_in 18.9
set t_dac 33.7
set t_kcas_p 34.4
set t_cas 35.1

# 8 nA stacks
# Each Ikrum copy sits between two of its five masters, one in each row.
puts "placing the 8 nA stacks"
set nc_names {kmirror0 krum0 kmirror1 tmirror tcopy}
set nc_x {}
foreach name $nc_names k {0 1 2 3 4} {
    lappend nc_x [expr {4.85 + 9.4 * $k}]
}
stack_8n kmirror0 [lindex $nc_x 0] $y_nc 1
stack_8n krum0 [lindex $nc_x 1] $y_nc 1 $t_krum
stack_8n kmirror1 [lindex $nc_x 2] $y_nc 1
stack_8n tmirror [lindex $nc_x 3] $y_nc 1
stack_8n tcopy [lindex $nc_x 4] $y_nc 1 $t_pdac_n
set y_kgate [expr {$y_nc - 1.025}]
set y_kcas [expr {$y_nc + 3.665}]
hline [expr {[lindex $nc_x 0] - 0.3}] [expr {[lindex $nc_x 2] + 0.3}] $y_kgate
hline [expr {[lindex $nc_x 0] + 3.2}] [expr {[lindex $nc_x 2] + 3.8}] $y_kcas
hline [expr {[lindex $nc_x 3] - 0.3}] [expr {[lindex $nc_x 4] + 0.3}] $y_kgate
hline [expr {[lindex $nc_x 3] + 3.2}] [expr {[lindex $nc_x 4] + 3.8}] $y_kcas

# Row NK under the first three NC stacks and the ITRIM master
# Its gate and cascode rails climb to row NC on metal3, and the second copy's
# drain rises on metal3 to IB_KRUM's track.
set x_krum1 [lindex $nc_x 1]
set y_krum1_out [expr {$y_nk + 3.09}]
stack_8n kmirror2 [lindex $nc_x 0] $y_nk 1
stack_8n krum1 $x_krum1 $y_nk 1 $y_krum1_out
stack_8n kmirror3 [lindex $nc_x 2] $y_nk 1
stack_8n kmirror4 [lindex $nc_x 3] $y_nk 1
set y_kgate_nk [expr {$y_nk - 1.025}]
set y_kcas_nk [expr {$y_nk + 3.665}]
set x_kgate_up [expr {$x_krum1 - 2.25}]
set x_kcas_up [expr {$x_krum1 + 4.35}]
set x_krum1_up [expr {$x_krum1 + 1.95}]
hline [expr {[lindex $nc_x 0] - 0.3}] [expr {[lindex $nc_x 3] + 0.3}] $y_kgate_nk
hline [expr {[lindex $nc_x 0] + 3.2}] [expr {[lindex $nc_x 3] + 3.8}] $y_kcas_nk
via2 $x_kgate_up $y_kgate_nk
via2 $x_kgate_up $y_kgate
via2 $x_kcas_up $y_kcas_nk
via2 $x_kcas_up $y_kcas
rect metal3 [expr {$x_kgate_up - 0.2}] $y_kgate_nk [expr {$x_kgate_up + 0.2}] $y_kgate
rect metal3 [expr {$x_kcas_up - 0.2}] $y_kcas_nk [expr {$x_kcas_up + 0.2}] $y_kcas
hline $x_krum1_up [expr {$x_krum1 + 2.685}] $y_krum1_out
via2 $x_krum1_up $y_krum1_out
via2 $x_krum1_up $t_krum
rect metal3 [expr {$x_krum1_up - 0.2}] $y_krum1_out [expr {$x_krum1_up + 0.2}] $t_krum

pin ITRIM metal2 [expr {[lindex $nc_x 3] + 4.2}] [expr {$y_kcas - 0.13}] [expr {[lindex $nc_x 3] + 4.8}] [expr {$y_kcas + 0.13}]

# channel NBC
set x_kjoin [expr {[lindex $nc_x 0] + 5.0}]
rect metal2 [expr {$x_kjoin - 0.13}] $y_kcas [expr {$x_kjoin + 0.13}] $t_kcas
hline [expr {$x_kjoin - 0.13}] [expr {$x_kcas + 0.14}] $t_kcas
via2 $x_kcas $t_kcas
set x_krum_out [expr {[lindex $nc_x 1] + 2.685}]
pin IB_KRUM metal2 [expr {$x_krum_out - 0.6}] [expr {$t_krum - 0.13}] [expr {$x_krum_out + 0.18}] [expr {$t_krum + 0.13}]
hline [expr {$x_pdac - 0.14}] [expr {[lindex $nc_x 4] + 2.865}] $t_pdac_n
via2 $x_pdac $t_pdac_n

# 50 nA stacks
# Each output pair sits symmetric about the row centre among the IREF
# masters (R), and its middle nodes are joined in metal2 under the row.
puts "placing the 50 nA stacks"
proc row_x {k} { return [expr {4.9 + 4.9 * $k}] }
set nb_kinds {R R R F R R R}
set na_kinds {R I R D D R I R}
set index 0
foreach kind $nb_kinds k {0 1 2 3 4 5 6} {
    if {$kind eq "R"} {
        stack_50n iref[incr index] [row_x $k] $y_nb 1
    } else {
        stack_50n feed [row_x $k] $y_nb 1 $t_pbias
    }
}
set links {}
foreach kind $na_kinds k {0 1 2 3 4 5 6 7} {
    switch $kind {
        R { stack_50n iref[incr index] [row_x $k] $y_na -1 }
        I { stack_50n in$k [row_x $k] $y_na -1 $t_in; dict lappend links in [row_x $k] }
        D { stack_50n disc$k [row_x $k] $y_na -1 $t_disc; dict lappend links disc [row_x $k] }
    }
}
foreach {pair v} {in 0.5 disc -0.5} {
    set y [expr {$y_na - $v}]
    foreach x [dict get $links $pair] {
        via1 [expr {$x + 2.065}] $y v
    }
    hline [expr {[lindex [dict get $links $pair] 0] + 1.9}] [expr {[lindex [dict get $links $pair] end] + 2.23}] $y
}
# the middle-node joins reach below the drain straps
foreach x [concat [dict get $links in] [dict get $links disc]] {
    vrect metal1 $y_na -1 [expr {$x + 1.93}] -0.7 [expr {$x + 2.2}] 0
}

# gate rails, joined at the left edge
foreach y0 [list $y_nb $y_na] dir {1 -1} last {6 7} {
    set y_vbl [expr {$y0 - $dir * 1.275}]
    set y_irf [expr {$y0 + $dir * 5.315}]
    hline [expr {$x_vbl - 0.14}] [expr {[row_x $last] + 0.3}] $y_vbl
    hline [expr {$x_iref - 0.14}] [expr {[row_x $last] + 1.3}] $y_irf
    via2 $x_vbl $y_vbl
    via2 $x_iref $y_irf
}
pin VBL metal3 [expr {$x_vbl - 0.2}] [expr {$y_nb - 1.275}] [expr {$x_vbl + 0.2}] [expr {$y_na + 1.275}]
pin IREF metal3 [expr {$x_iref - 0.2}] [expr {$y_nb + 5.315}] [expr {$x_iref + 0.2}] [expr {$y_na - 5.315}]

# channel NAB
set feed_x [row_x 3]
hline [expr {$feed_x}] [expr {$x_pbias + 0.14}] $t_pbias
via2 $x_pbias $t_pbias
set in_x [dict get $links in]
set disc_x [dict get $links disc]
hline [expr {[lindex $in_x 0]}] [expr {[lindex $in_x end] + 0.37}] $t_in
hline [expr {[lindex $disc_x 0]}] [expr {[lindex $disc_x end] + 0.37}] $t_disc
pin IB_IN metal2 [expr {[lindex $in_x 0]}] [expr {$t_in - 0.13}] [expr {[lindex $in_x 0] + 0.5}] [expr {$t_in + 0.13}]
pin IB_DISC metal2 [expr {[lindex $disc_x 0]}] [expr {$t_disc - 0.13}] [expr {[lindex $disc_x 0] + 0.5}] [expr {$t_disc + 0.13}]

# PMOS units
# P1 and P2 are offset by half a pitch, so that their drain stubs never
# share a column in channel PA. Slot k of P1 and slot 7 - k of P2 lie
# point-symmetric about the centre of the two rows and hold the same kind,
# except the PDAC pair at the left of P2 and the PBIAS and IB_CAS units
# facing it.
puts "placing the PMOS units"
set p1_kinds {C K M M K C M C}
set p2_kinds {D X C K M M K C}
set count 0
foreach kinds [list $p1_kinds $p2_kinds] y0 [list $y_p1 $y_p2] dir {-1 1} x0 {4.9 7.4} row {1 2} {
    foreach kind $kinds k [lrange {0 1 2 3 4 5 6 7} 0 [expr {[llength $kinds] - 1}]] {
        set x [expr {$x0 + 5.0 * $k}]
        set name p${row}_$k
        switch $kind {
            M - D { unit_10n $name $x $y0 $dir }
            C { unit_10n $name $x $y0 $dir $t_cas }
            K { unit_10n $name $x $y0 $dir $t_kcas_p }
            X { unit_10n $name $x $y0 $dir $t_dac }
        }
    }
}
set y_g1 [expr {$y_p1 - 2.32}]
set y_g2 [expr {$y_p2 + 2.32}]
hline 4.4 [expr {$x_pbias + 0.14}] $y_g1
hline 15.0 [expr {$x_pbias + 0.14}] $y_g2
hline [expr {$x_pdac - 0.14}] 12.9 $y_g2
via2 $x_pbias $y_g1
via2 $x_pbias $y_g2
via2 $x_pdac $y_g2
rect nwell 1.9 [expr {$y_p2 - 3.095}] 44.9 [expr {$y_p1 + 3.095}]

# channel PA
hline 11.8 [expr {$x_kcas + 0.14}] $t_kcas_p
via2 $x_kcas $t_kcas_p
hline 6.5 44.65 $t_cas
hline 14.0 14.9 $t_dac
pin IB_CAS metal2 6.5 [expr {$t_cas - 0.13}] 7.0 [expr {$t_cas + 0.13}]
pin IB_DAC metal2 14.0 [expr {$t_dac - 0.13}] 14.5 [expr {$t_dac + 0.13}]

# Cross connectors
rect metal3 [expr {$x_pbias - 0.2}] $t_pbias [expr {$x_pbias + 0.2}] $y_g1
rect metal3 [expr {$x_kcas - 0.2}] $t_kcas [expr {$x_kcas + 0.2}] $t_kcas_p
rect metal3 [expr {$x_pdac - 0.2}] $t_pdac_n [expr {$x_pdac + 0.2}] $y_g2

# Filter capacitor
# The bottom plate is VSSA, reached by a via stack onto the VSSA rail over NA;
# the top plate runs out in metal4 to VBL's connector.
puts "placing the filter capacitor"
set y_cap 22.0
set x_cvbl 10.33
set y_vss_na [expr {$y_na + 1.86}]
device vbl_filter sky130_fd_pr__cap_mim_m3_1 $x_cvbl $y_cap 0 w 12 l 12
via2 [expr {$x_cvbl + 5.76}] $y_vss_na
via1 [expr {$x_cvbl + 5.76}] $y_vss_na
rect metal4 [expr {$x_vbl - 0.2}] [expr {$y_cap - 0.3}] [expr {$x_cvbl - 6.0}] [expr {$y_cap + 0.3}]
via3 $x_vbl $y_cap

# Supplies
rect metal1 0.2 [expr {$y_nk - 2.1}] [expr {[lindex $nc_x 3] + 4.6}] [expr {$y_nk - 1.42}]
rect metal1 0.2 [expr {$y_nc - 2.1}] [expr {[lindex $nc_x 4] + 4.6}] [expr {$y_nc - 1.42}]
rect metal1 0.2 [expr {$y_nb - 2.05}] [row_x 6] [expr {$y_nb - 1.67}]
rect metal1 0.2 [expr {$y_na + 1.67}] [expr {[row_x 7] + 2.3}] [expr {$y_na + 2.05}]
pin VSSA metal1 0.2 [expr {$y_nk - 2.1}] 0.6 [expr {$y_na + 2.05}]
rect metal1 4.4 [expr {$y_p2 - 3.1}] 45.5 [expr {$y_p2 - 2.715}]
rect metal1 2.4 [expr {$y_p1 + 2.715}] 45.5 [expr {$y_p1 + 3.1}]
pin VDDA metal1 44.9 [expr {$y_p2 - 3.1}] 45.5 [expr {$y_p1 + 3.1}]

write_and_check $cell $gds_dir
quit -noprompt
