# Trim bench figure tests

package require Tcl 8.6
package require tcltest
namespace import tcltest::*
if {[info exists ::argv]} {
    configure -verbose {pass skip body error} {*}$::argv
}

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts trim_code.tcl]
namespace import sintrim::trim::*

proc Rounded {parts} {
    dict map {name value} $parts {format %.3f $value}
}

# Parts of the distance from the 1000 e- target

test dispersion_parts-1.1 {a sample with less gain than nominal} -body {
    Rounded [dispersion_parts 1030 870 850 150 6e-6 5e-6]
} -result {part_quantisation_e 20.000 part_pulsed_e -20.000 part_gain_e 30.000}

test dispersion_parts-1.2 {a sample with more gain than nominal} -body {
    Rounded [dispersion_parts 1030 870 850 150 5e-6 6e-6]
} -result {part_quantisation_e 20.000 part_pulsed_e 35.000 part_gain_e -25.000}

test dispersion_parts-1.3 {the parts add up to the distance from the target} -body {
    set parts [dispersion_parts 959.124 843.499 856.25 143.75 6.7057e-6 6.564e-6]
    format %.6f [expr {[tcl::mathop::+ {*}[dict values $parts]] - (959.124 - (856.25 + 143.75))}]
} -result 0.000000

test dispersion_parts-1.4 {the nominal channel has no parts} -body {
    Rounded [dispersion_parts 1000 856.25 856.25 143.75 6.7e-6 6.7e-6]
} -result {part_quantisation_e 0.000 part_pulsed_e 0.000 part_gain_e 0.000}

test dispersion_parts-2.1 {a gain that is not positive is an error} -body {
    dispersion_parts 1030 870 850 150 6e-6 0
} -returnCodes error -match glob -result {*must be positive*}

test dispersion_parts-2.2 {a threshold that is no number is an error} -body {
    dispersion_parts {} 870 850 150 6e-6 5e-6
} -returnCodes error -match glob -result {*trimmed threshold is not a number*}

cleanupTests
