# sintrim layout helpers

# Place a kit device centred on (x, y), turned clockwise by rot degrees
proc device {name type x y rot args} {
    box values $x $y $x $y
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    if {$rot != 0} { clockwise $rot }
    set bb [select bbox]
    set dx [expr {round(200 * ($x - ([lindex $bb 0] + [lindex $bb 2]) / 2.0)) / 200.0}]
    set dy [expr {round(200 * ($y - ([lindex $bb 1] + [lindex $bb 3]) / 2.0)) / 200.0}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Via1 centred on (x, y); the lower metal is stretched along dir (h or v)
proc via1 {x y {dir h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$dir eq "h"} {
        rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# Write the cell's GDS, then run Magic's full DRC on it
# The GDS is written before the DRC run, because Magic's DRC loads its own
# CIF style and a later write would lose the resistor implant (86/20).
proc write_and_check {cell gds_dir} {
    select top cell
    set bbox [select bbox]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    puts [format "size %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    file mkdir $gds_dir
    gds write $gds_dir/$cell.gds
    puts "wrote $gds_dir/$cell.gds"
    drc style drc(full)
    drc euclidean on
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "magic drc: $errors errors"
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            puts "  $why: [llength $boxes] at [lindex $boxes 0]"
        }
    }
}
