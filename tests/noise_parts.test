# Noise contributor tests

package require Tcl 8.6
package require tcltest
namespace import tcltest::*
if {[info exists ::argv]} {
    configure -verbose {pass skip body error} {*}$::argv
}

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts figures.tcl]
namespace import sintrim::noise::*

# The fixture is a common-source stage on stand-in kit devices (tests/cases/noise_parts)
set cases [file join $here cases noise_parts]
set kit [file join $cases nokit]

proc Near {expected actual} {
    lassign $expected values tolerance
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach value $values result $actual {
        if {![string is double -strict $result] || abs($result - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near Near

set scratch [file join [temporaryDirectory] noise_parts_[pid]]
file mkdir $scratch

proc Write {name lines} {
    set channel [open [file join $::scratch $name] w]
    puts $channel [join $lines \n]
    close $channel
    file join $::scratch $name
}

# Totals in the form that ngspice prints, on the fixture's devices
proc Totals {name pair sink body head source} {
    Write $name [list \
        "inoise_total = 3.0e-02" \
        "inoise_total.m.xa.x1.m0 = 1.0e-03" \
        "onoise_total = 1.0" \
        "onoise_total.m.xa.x1.m0 = $pair" \
        "onoise_total.m.xa.x1.m0.1overf = 0.05" \
        "onoise_total.m.xa.x1.m0.id = $pair" \
        "onoise_total.m.xa.x2.m0 = $pair" \
        "onoise_total.m.xa.x2.m0.id = $pair" \
        "onoise_total.m.xa.x3.m0 = $sink" \
        "onoise_total.m.xa.x3.m0.id = $sink" \
        "onoise_total_r.xa.x4.x0.rbody = $body" \
        "onoise_total_r.xa.x4.x0.rbody_thermal = $body" \
        "onoise_total_r.xa.x4.x0.rhead = $head" \
        "onoise_total_r.xa.x4.x0.rhead_1overf = 0.0" \
        "onoise_total_rin = $source" \
        "onoise_total_rin_thermal = $source"]
}

set netlist [read_netlist [file join $cases run.sp] [list $kit]]

# Reading the totals

test read_totals-1.1 {the fixture's onoise vectors, without the inoise ones} -body {
    set totals [read_totals [file join $cases noise_devices.txt]]
    list [dict get $totals onoise_total] [llength [dict keys $totals inoise*]] \
        [dict get $totals onoise_total_rin]
} -result {1.097604e-03 0 7.714853e-04}

test read_totals-2.1 {a missing file is an error} -body {
    read_totals [file join $scratch none.txt]
} -returnCodes error -match glob -result {*not found*}

test read_totals-2.2 {a line without a value is an error} -body {
    read_totals [Write garbled.txt {"onoise_total = 1.0" "onoise_total_rin 0.5"}]
} -returnCodes error -match glob -result {*line 2 is not*}

test read_totals-2.3 {a value that is no number is an error} -body {
    read_totals [Write garbled.txt {"onoise_total = 1.0" "onoise_total_rin = nan"}]
} -returnCodes error -match glob -result {*line 2 is not*}

test read_totals-2.6 {a negative value is an error} -body {
    read_totals [Write garbled.txt {"onoise_total = 1.0" "onoise_total_rin = -0.5"}]
} -returnCodes error -match glob -result {*line 2 is not*}

test read_totals-2.4 {a file without onoise_total is an error} -body {
    read_totals [Write partial.txt {"onoise_total_rin = 0.5"}]
} -returnCodes error -match glob -result {*no onoise_total*}

test read_totals-2.5 {an empty file is an error} -body {
    read_totals [Write empty.txt {}]
} -returnCodes error -match glob -result {*no onoise_total*}

# Sources and their parts

test device_totals-1.1 {parts after a dot or an underscore are left out} -body {
    lsort [dict keys [device_totals [read_totals [Totals totals.txt 0.6 0.3 0.3 0.3 0.1]]]]
} -result {m.xa.x1.m0 m.xa.x2.m0 m.xa.x3.m0 r.xa.x4.x0.rbody r.xa.x4.x0.rhead rin}

test device_totals-1.2 {the fixture's eight sources add up to onoise_total} -body {
    set devices [device_totals [read_totals [file join $cases noise_devices.txt]]]
    set power 0.0
    foreach value [dict values $devices] {
        set power [expr {$power + $value * $value}]
    }
    list [dict size $devices] [expr {sqrt($power)}]
} -match near -result {{8 1.097604e-03} 1e-8}

test device_totals-2.1 {sources that miss onoise_total are an error} -body {
    device_totals [read_totals [Totals totals.txt 0.6 0.3 0.3 0.3 0.5]]
} -returnCodes error -match glob -result {*add up to*}

test device_totals-2.2 {no source at all is an error} -body {
    device_totals [dict create onoise_total 1.0]
} -returnCodes error -match glob -result {*no noise source*}

test device_path-1.1 {the device letter goes, the kit's inner names stay} -body {
    list [device_path m.xch.xpre.x44.msky130_fd_pr__nfet_01v8] [device_path r.xa.x4.x0.rbody] \
        [device_path rin]
} -result {{xch xpre x44 msky130_fd_pr__nfet_01v8} {xa x4 x0 rbody} rin}

test device_path-2.1 {an empty level is an error} -body {
    device_path m.xa..m0
} -returnCodes error -match glob -result {*malformed*}

# Netlist

test read_netlist-1.1 {the kit is skipped, the cells are read} -body {
    list [lsort [dict keys $netlist]] [lsort [dict keys [dict get $netlist amp]]] \
        [dict get $netlist amp x2 nodes] [dict get $netlist "" rin value]
} -result {{{} amp} {x1 x2 x3 x4} {VSS IN OUT VSS} 2k}

test read_netlist-1.2 {continuation lines, comments and control blocks} -body {
    Write cells.spice [list "* cells" ".subckt blk A B" "X1 A B 0 0 nokit__nfet" \
        "+ w=420000u l=150000u ; scaled" ".ends"]
    set path [Write deck.sp [list "title line" ".include cells.spice" "XB a b blk" \
        ".control" "let x = 1" ".endc" ".end"]]
    set read [read_netlist $path]
    list [dict get $read blk x1 parameters] [dict keys [dict get $read ""]]
} -result {{w 420000u l 150000u} xb}

test read_netlist-2.1 {a missing include is an error} -body {
    read_netlist [Write deck.sp [list "title line" ".include nothing.spice" ".end"]]
} -returnCodes error -match glob -result {*not found*}

test read_netlist-2.2 {the kit is read unless it is skipped} -body {
    dict exists [read_netlist [file join $cases run.sp]] nokit__nfet
} -result 1

# Devices behind the sources

test device_of-1.1 {fingers share a key, the bulk's end is shown as the source} -body {
    set first [device_of $netlist m.xa.x1.m0]
    set second [device_of $netlist m.xa.x2.m0]
    list [expr {[dict get $first key] eq [dict get $second key]}] [dict get $second block] \
        [dict get $second name] [dict get $second nets] [dict get $second width] \
        [dict get $second length]
} -result {1 xa nfet {OUT IN VSS} 2.0 1}

test device_of-1.2 {another device and another gate do not share it} -body {
    expr {[dict get [device_of $netlist m.xa.x3.m0] key] eq [dict get [device_of $netlist m.xa.x1.m0] key]}
} -result 0

test device_of-1.3 {a resistor's two sources are one device} -body {
    set body [device_of $netlist r.xa.x4.x0.rbody]
    set head [device_of $netlist r.xa.x4.x0.rhead]
    list [expr {[dict get $body key] eq [dict get $head key]}] [dict get $body name] \
        [dict get $body nets] [dict get $body length]
} -result {1 res {VDD OUT VSS} 10}

test device_of-1.4 {a testbench resistor keeps its own name and value} -body {
    set source [device_of $netlist rin]
    list [dict get $source block] [dict get $source name] [dict get $source nets]
} -result {{} {rin 2k} {IN_SOURCE IN}}

test device_of-2.1 {a source that the netlist lacks is an error} -body {
    device_of $netlist m.xa.x9.m0
} -returnCodes error -match glob -result {*no instance x9 in subcircuit amp*}

test device_of-2.2 {a path that ends on a subcircuit is an error} -body {
    device_of $netlist xa
} -returnCodes error -match glob -result {*names a subcircuit*}

test device_of-2.3 {a width that is no number is an error} -body {
    Write cells.spice [list ".subckt blk A B" "X1 A B 0 0 nokit__nfet w={wide} l=1" ".ends"]
    set read [read_netlist [Write deck.sp [list "title" ".include cells.spice" "XB a b blk" ".end"]]]
    device_of $read m.xb.x1.m0
} -returnCodes error -match glob -result {*is not a number*}

# Contributors

# Rows with their shares to 0.001 %
proc Rounded {rows} {
    lmap row $rows {list [lindex $row 0] [format %.3f [lindex $row 1]]}
}

test contributors-1.1 {fingers add up, largest first} -body {
    Rounded [contributors [read_totals [Totals totals.txt 0.6 0.3 0.3 0.3 0.1]] $netlist]
} -result {{{xa nfet w=4 l=1 OUT IN VSS} 72.000} {{xa res l=10 VDD OUT VSS} 18.000} {{xa nfet w=1 l=4 OUT BIAS VSS} 9.000} {{rin 2k IN_SOURCE IN} 1.000}}

test contributors-1.2 {the other order, with a tie broken by name} -body {
    Rounded [contributors [read_totals [Totals totals.txt 0.3 0.6 0.3 0.3 0.52915026]] $netlist]
} -result {{{xa nfet w=1 l=4 OUT BIAS VSS} 36.000} {{rin 2k IN_SOURCE IN} 28.000} {{xa nfet w=4 l=1 OUT IN VSS} 18.000} {{xa res l=10 VDD OUT VSS} 18.000}}

test contributors-1.3 {the fixture from ngspice} -body {
    set rows [contributors [read_totals [file join $cases noise_devices.txt]] $netlist]
    list [llength $rows] [lindex $rows 0 0] [lindex $rows 1 0] \
        [format %.3f [lindex $rows 0 1]] [format %.3f [lindex $rows 1 1]]
} -result {6 {rin 2k IN_SOURCE IN} {xa nfet w=4 l=1 OUT IN VSS} 49.404 36.863}

# Figures of the noise bench

test noise_contributors-1.1 {the largest of a run folder} -setup {
    file copy -force [file join $cases run.sp] [file join $cases cells.spice] $kit $scratch
    Totals noise_devices.txt 0.6 0.3 0.3 0.3 0.1
} -body {
    Rounded [sintrim::figures::noise_contributors $scratch [list [file join $scratch nokit]] 2]
} -result {{{xa nfet w=4 l=1 OUT IN VSS} 72.000} {{xa res l=10 VDD OUT VSS} 18.000}}

test noise_contributors-2.1 {fewer sources than asked for is an error} -body {
    sintrim::figures::noise_contributors $scratch [list [file join $scratch nokit]] 5
} -returnCodes error -match glob -result {*fewer than 5*}

test noise_contributors-2.2 {a run without its totals is an error} -setup {
    file delete [file join $scratch noise_devices.txt]
} -body {
    sintrim::figures::noise_contributors $scratch [list [file join $scratch nokit]] 2
} -returnCodes error -match glob -result {*not found*}

file delete -force $scratch
cleanupTests
