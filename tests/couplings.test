# Coupling reader tests

package require Tcl 8.6
package require tcltest
namespace import tcltest::*
if {[info exists ::argv]} {
    configure -verbose {pass skip body error} {*}$::argv
}

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts in_couplings.tcl]
namespace import sintrim::couplings::*
set cases [file join $here cases couplings]

proc Near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        lassign $want name value
        lassign $got got_name got_value
        if {$name ne $got_name || abs($got_value - $value) > 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch near Near

# Values

test value-1.1 {femto suffix} -body {
    expr {[spice_value 0.5f] / 1e-15}
} -result 0.5

test value-1.2 {exponent, meg and atto} -body {
    list [expr {round([spice_value 2e-15] / 1e-18)}] [expr {round([spice_value 3MEG])}] \
        [expr {round([spice_value 300a] / 1e-18)}]
} -result {2000 3000000 300}

test value-2.1 {a word is refused} -body {
    spice_value abc
} -returnCodes error -match glob -result {*not a SPICE number*}

# Couplings, largest first

test couplings-1.1 {IN's couplings summed by net and sorted} -body {
    couplings [read_capacitors [file join $cases block.spice] blk] IN
} -match near -result {{VSSA 2.0} {kd 1.5} {VDDA 0.75}}

test couplings-1.2 {only the named subcircuit is read} -body {
    couplings [read_capacitors [file join $cases block.spice] other] IN
} -match near -result {{VSSA 9.0}}

test couplings-1.3 {a smaller coupling listed first still sorts last} -body {
    couplings {{AMPIN VSSA 1e-16} {VDDA AMPIN 4e-16} {AMPIN ND 2e-16}} AMPIN
} -match near -result {{VDDA 0.4} {ND 0.2} {VSSA 0.1}}

# Bad input

test input-1.1 {a missing file} -body {
    read_capacitors [file join $cases nothing.spice] blk
} -returnCodes error -match glob -result {*not found*}

test input-1.2 {a missing subcircuit} -body {
    read_capacitors [file join $cases block.spice] nokit_block
} -returnCodes error -match glob -result {*no subcircuit*}

test input-1.3 {a garbled capacitor line} -body {
    read_capacitors [file join $cases garbled.spice] blk
} -returnCodes error -match glob -result {*line 3*}

test input-1.4 {a net that no capacitor touches} -body {
    couplings [read_capacitors [file join $cases block.spice] blk] OUT
} -returnCodes error -match glob -result {*no capacitor*}

cleanupTests
