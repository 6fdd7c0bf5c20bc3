# sintrim trim DAC layout

set cell sintrim_trimdac
set gds_dir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/gds"}]
puts "drawing $cell"
load $cell -force
units microns
snap internal
drc off

# Load the shared drawing procs
source [file join [file dirname [info script]] common.tcl]

# Floorplan
# Two rows of ten columns mirror about the centre line y0. A unit is its
# sink (W 1, L 4, turned upright), then the REF switch and the VTH switch
# further out, then the select channel of eight metal2 tracks.
set y0 23.2
set pitch 3.2
set x_first 3.4
set u_sink 3.0
set u_ref 7.28
set u_vth 9.84
set u_track0 11.6
set track_pitch 0.6
set tracks {TRIM0 TRIM0B TRIM1 TRIM1B TRIM2 TRIM2B TRIM3 TRIM3B}
set x_bus0 34.2

proc column_x {column} {
    global x_first pitch
    return [expr {$x_first + $pitch * $column}]
}

# Distance u from the centre line, outwards for row 0 (down) and row 1 (up)
proc row_y {row u} {
    global y0
    return [expr {$row == 0 ? $y0 - $u : $y0 + $u}]
}

proc track_u {name} {
    global tracks u_track0 track_pitch
    return [expr {$u_track0 + $track_pitch * [lsearch $tracks $name]}]
}

proc urect {layer row x1 u1 x2 u2} {
    rect $layer $x1 [row_y $row $u1] $x2 [row_y $row $u2]
}

# Draw the sink of a slot, its source strapped to the inner guard ring
proc sink {name column row extra} {
    global u_sink
    set x [column_x $column]
    set side [expr {$row == 0 ? "viagl" : "viagr"}]
    device $name sky130_fd_pr__nfet_01v8 $x [row_y $row $u_sink] 90 \
        w 1 l 4 nf 1 guard 1 $side 100 {*}$extra
    urect metal1 $row [expr {$x - 0.5}] 0.17 [expr {$x + 0.5}] 0.97
}

# Tap the sink gate onto the row's GATE rail
proc sink_gate_tap {column row} {
    global u_sink
    via1 [expr {[column_x $column] + 0.775}] [row_y $row $u_sink] v
}

# Draw a current unit: sink, REF switch, VTH switch and their select stubs
proc unit {name column row bit} {
    global u_sink u_ref u_vth
    set x [column_x $column]
    sink ${name}_sink $column $row {}
    sink_gate_tap $column $row
    device ${name}_ref sky130_fd_pr__nfet_01v8 $x [row_y $row $u_ref] 0 \
        w 0.42 l 0.15 nf 1 guard 1
    device ${name}_vth sky130_fd_pr__nfet_01v8 $x [row_y $row $u_vth] 0 \
        w 0.42 l 0.15 nf 1 guard 1

    # join the switch guard rings to the sink's through local interconnect
    urect locali $row [expr {$x - 0.15}] 5.7 [expr {$x + 0.15}] 6.3
    urect locali $row [expr {$x - 0.15}] 8.25 [expr {$x + 0.15}] 8.85

    # run SINK from the sink drain to both switch sources
    urect metal1 $row [expr {$x - 0.75}] 5.13 [expr {$x - 0.3}] 5.45
    urect metal1 $row [expr {$x - 0.75}] 5.13 [expr {$x - 0.52}] [expr {$u_vth + 0.21}]
    urect metal1 $row [expr {$x - 0.75}] [expr {$u_ref - 0.21}] [expr {$x - 0.105}] [expr {$u_ref + 0.21}]
    urect metal1 $row [expr {$x - 0.75}] [expr {$u_vth - 0.21}] [expr {$x - 0.105}] [expr {$u_vth + 0.21}]

    # widen the unused inner gate contacts to the minimum metal1 area
    urect metal1 $row [expr {$x - 0.2}] [expr {$u_ref - 0.6}] [expr {$x + 0.2}] [expr {$u_ref - 0.37}]
    urect metal1 $row [expr {$x - 0.2}] [expr {$u_vth - 0.6}] [expr {$x + 0.2}] [expr {$u_vth - 0.37}]

    # tap the switch drains onto the REF and VTH rails
    via1 [expr {$x + 0.22}] [row_y $row $u_ref] v
    via1 [expr {$x + 0.22}] [row_y $row $u_vth] v

    # bring both select gates out to their tracks
    set u_sel [track_u TRIM$bit]
    set u_selb [track_u TRIM${bit}B]
    urect metal1 $row [expr {$x - 0.145}] [expr {$u_ref + 0.37}] [expr {$x + 0.75}] [expr {$u_ref + 0.6}]
    urect metal1 $row [expr {$x + 0.52}] [expr {$u_ref + 0.37}] [expr {$x + 0.75}] [expr {$u_sel + 0.18}]
    via1 [expr {$x + 0.635}] [row_y $row $u_sel] v
    urect metal1 $row [expr {$x - 0.115}] [expr {$u_vth + 0.37}] [expr {$x + 0.115}] [expr {$u_selb + 0.18}]
    via1 $x [row_y $row $u_selb] v
}

# Draw a dummy sink with every terminal on VSSA
proc dummy {name column row} {
    set x [column_x $column]
    sink $name $column $row {viagl 100 viagr 100}
    urect metal1 $row [expr {$x - 0.5}] 5.03 [expr {$x + 0.5}] 5.83
    urect metal1 $row [expr {$x + 0.66}] 0.17 [expr {$x + 0.89}] 1.1
}

# Draw the IB_DAC diode, drain strapped to gate
proc diode {name column row} {
    set x [column_x $column]
    sink $name $column $row {}
    sink_gate_tap $column $row
    urect metal1 $row [expr {$x + 0.3}] 5.03 [expr {$x + 0.89}] 5.26
    urect metal1 $row [expr {$x + 0.66}] 4.9 [expr {$x + 0.89}] 5.26
}

# Place the current array
# Each bit's units sit point-symmetric about the array centre. The lone LSB
# unit pairs with the IB_DAC diode, and a dummy column closes each end.
puts "placing the current array"
set top_bits    {3 2 3 1 0 3 2 3}
set bottom_bits {3 2 3 D 1 3 2 3}
set count [dict create 0 0 1 0 2 0 3 0]
foreach row {0 1} bits [list $bottom_bits $top_bits] {
    dummy dummy_${row}_0 0 $row
    dummy dummy_${row}_9 9 $row
    for {set i 0} {$i < 8} {incr i} {
        set column [expr {$i + 1}]
        set bit [lindex $bits $i]
        if {$bit eq "D"} {
            diode mirror $column $row
            continue
        }
        dict incr count $bit
        unit u${bit}_[dict get $count $bit] $column $row $bit
    }
}

# Strap the rows
puts "wiring the array"
set x_last [column_x 8]
rect metal1 0.2 [expr {$y0 - 0.4}] [expr {[column_x 9] + 1.2}] [expr {$y0 + 0.4}]
foreach row {0 1} {
    urect metal2 $row 1.6 [expr {$u_sink - 0.15}] [expr {$x_last + 1.0}] [expr {$u_sink + 0.15}]
    urect metal2 $row 1.06 [expr {$u_ref - 0.13}] [expr {$x_last + 0.4}] [expr {$u_ref + 0.13}]
    urect metal2 $row 0.26 [expr {$u_vth - 0.13}] [expr {$x_last + 0.4}] [expr {$u_vth + 0.13}]
    via2 1.2 [row_y $row $u_ref]
    via2 0.4 [row_y $row $u_vth]
    foreach name $tracks {
        set u [track_u $name]
        set k [lsearch $tracks $name]
        set x_bus [expr {$x_bus0 + 0.5 * $k}]
        urect metal2 $row [expr {[column_x 1] - 0.3}] [expr {$u - 0.15}] [expr {$x_bus + 0.18}] [expr {$u + 0.15}]
        via1 $x_bus [row_y $row $u] v
    }
}

# Join the two channels through the select bus
foreach name $tracks {
    set k [lsearch $tracks $name]
    set x_bus [expr {$x_bus0 + 0.5 * $k}]
    set u [track_u $name]
    rect metal1 [expr {$x_bus - 0.115}] [row_y 0 $u] [expr {$x_bus + 0.115}] [row_y 1 $u]
}

# Join the GATE rails, and bring IB_DAC to the left edge
rect metal2 1.6 [row_y 0 [expr {$u_sink + 0.15}]] 1.9 [row_y 1 [expr {$u_sink + 0.15}]]
pin IB_DAC metal2 0.0 [expr {$y0 - 0.15}] 1.9 [expr {$y0 + 0.15}]

# Step resistor
# Four bodies of the kit's 0.35 um high-resistance poly in one guard ring,
# in series from VTH (lowest body) to REF (highest body).
puts "placing the step resistor"
set x_res 16.48
set y_res [expr {$y0 + 18.57}]
device step sky130_fd_pr__res_high_po_0p35 $x_res $y_res 90 \
    w 0.35 l 24.1 nx 4 guard 1 viagl 100
set bodies {-1.245 -0.415 0.415 1.245}
foreach offset $bodies {
    foreach side {-1 1} {
        rect metal1 [expr {$x_res + $side * 11.995}] [expr {$y_res + $offset - 0.18}] \
            [expr {$x_res + $side * 14.1}] [expr {$y_res + $offset + 0.18}]
    }
}
rect metal1 [expr {$x_res + 12.5}] [expr {$y_res - 1.425}] [expr {$x_res + 14.1}] [expr {$y_res - 0.235}]
rect metal1 [expr {$x_res - 14.1}] [expr {$y_res - 0.595}] [expr {$x_res - 12.5}] [expr {$y_res + 0.595}]
rect metal1 [expr {$x_res + 12.5}] [expr {$y_res + 0.235}] [expr {$x_res + 14.1}] [expr {$y_res + 1.425}]
rect metal1 0.2 [expr {$y_res + 1.87}] [expr {$x_res - 14.0}] [expr {$y_res + 2.1}]

# run VTH and REF from the resistor ends to their connectors
set x_pad [expr {$x_res - 13.5}]
set y_vth [expr {$y_res - 1.245}]
set y_ref [expr {$y_res + 1.245}]
via1 $x_pad $y_vth
via1 $x_pad $y_ref
rect metal2 0.26 [expr {$y_vth - 0.13}] $x_pad [expr {$y_vth + 0.13}]
rect metal2 1.06 [expr {$y_ref - 0.13}] $x_pad [expr {$y_ref + 0.13}]
via2 0.4 $y_vth
via2 1.2 $y_ref
pin VTH metal3 0.2 [row_y 0 $u_vth] 0.6 $y_vth
pin REF metal3 1.0 [expr {$y0 - 12.0}] 1.4 $y_ref

# REF filter capacitor
# The MIM's top plate is REF and its bottom plate VSSA; it sits over the
# lower select channel, which it shields from REF.
puts "placing the REF capacitor"
set x_cap 8.5
set y_cap [expr {$y0 - 16.325}]
device filter sky130_fd_pr__cap_mim_m3_1 $x_cap $y_cap 0 w 9.85 l 9.85
rect metal4 1.0 [expr {$y0 - 12.0}] 3.6 [expr {$y0 - 11.3}]
via3 1.2 [expr {$y0 - 11.65}]

# Select inverters
# Each sits in a gap between the lower units' select stubs, below the
# lower channel, input rising to TRIMk and output to TRIMkB.
puts "placing the select inverters"
set y_vss [expr {$y0 - 16.6}]
set y_n [expr {$y0 - 18.18}]
set y_p [expr {$y0 - 21.165}]
set y_vdd [expr {$y0 - 22.6}]
for {set bit 0} {$bit < 4} {incr bit} {
    set x [expr {[column_x [expr {$bit + 4}]] + 1.5}]
    device inv${bit}_n sky130_fd_pr__nfet_01v8 $x $y_n 0 w 0.42 l 0.5 nf 1 guard 1 viagl 100
    device inv${bit}_p sky130_fd_pr__pfet_01v8 $x $y_p 0 w 0.42 l 0.5 nf 1 guard 1 viagl 100

    # strap the sources to their guard rings and rails
    rect metal1 [expr {$x - 0.9}] [expr {$y_n - 0.21}] [expr {$x - 0.28}] [expr {$y_n + 0.21}]
    rect metal1 [expr {$x - 0.9}] [expr {$y_p - 0.21}] [expr {$x - 0.28}] [expr {$y_p + 0.21}]
    rect metal1 [expr {$x - 1.08}] [expr {$y_n - 0.9}] [expr {$x - 0.85}] [expr {$y_vss + 0.13}]
    via1 [expr {$x - 0.965}] $y_vss v
    rect metal1 [expr {$x - 1.08}] [expr {$y_vdd + 0.3}] [expr {$x - 0.85}] [expr {$y_p + 0.9}]

    # join the gates and take the input up to TRIMk
    rect metal1 [expr {$x - 0.115}] [expr {$y_p + 0.415}] [expr {$x + 0.115}] [expr {$y_n - 0.37}]
    set y_in [row_y 0 [track_u TRIM$bit]]
    rect metal1 [expr {$x - 0.115}] [expr {$y_n + 0.37}] [expr {$x + 0.115}] [expr {$y_in + 0.18}]
    via1 $x $y_in v

    # join the drains and take the output up to TRIMkB
    set y_out [row_y 0 [track_u TRIM${bit}B]]
    rect metal1 [expr {$x + 0.28}] [expr {$y_n - 0.21}] [expr {$x + 0.93}] [expr {$y_n + 0.21}]
    rect metal1 [expr {$x + 0.28}] [expr {$y_p - 0.21}] [expr {$x + 0.93}] [expr {$y_p + 0.21}]
    rect metal1 [expr {$x + 0.7}] [expr {$y_p - 0.21}] [expr {$x + 0.93}] [expr {$y_out + 0.18}]
    via1 [expr {$x + 0.815}] $y_out v
}
set x_inv_first [expr {[column_x 4] + 1.5}]
set x_inv_last [expr {[column_x 7] + 1.5}]
rect nwell [expr {$x_inv_first - 1.23}] [expr {$y_p - 1.305}] [expr {$x_inv_last + 1.23}] [expr {$y_p + 1.305}]

# Supplies
# VSSA runs up the left edge in metal1 and along the inverters in metal2,
# which the capacitor's bottom plate also reaches.
rect metal1 0.2 [expr {$y_vss - 0.2}] 0.9 [expr {$y_res + 2.1}]
rect metal2 0.2 [expr {$y_vss - 0.2}] [expr {$x_inv_last - 0.6}] [expr {$y_vss + 0.2}]
via1 0.55 $y_vss
via2 [expr {$x_cap + 4.64}] [expr {$y_vss + 0.02}]
pin VSSA metal1 0.2 [expr {$y0 - 0.4}] 0.9 [expr {$y0 + 0.4}]
pin VDDA metal1 [expr {$x_inv_first - 1.3}] [expr {$y_vdd - 0.3}] [expr {$x_inv_last + 1.3}] [expr {$y_vdd + 0.3}]

# Label the select inputs on the lower channel
foreach bit {0 1 2 3} {
    set u [track_u TRIM$bit]
    set x_bus [expr {$x_bus0 + 0.5 * [lsearch $tracks TRIM$bit]}]
    pin TRIM$bit metal2 [expr {$x_bus - 1.5}] [row_y 0 [expr {$u - 0.15}]] [expr {$x_bus - 1.0}] [row_y 0 [expr {$u + 0.15}]]
}

write_and_check $cell $gds_dir
quit -noprompt
