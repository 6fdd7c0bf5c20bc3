# ngspice session tests

package require Tcl 8.6
package require tcltest
namespace import tcltest::*
if {[info exists ::argv]} {
    configure -verbose {pass skip body error} {*}$::argv
}

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts spice_session.tcl]

# Whether any of the lines that void a run matches
proc Voids {line} {
    foreach pattern $sintrim::session::failures {
        if {[regexp -- $pattern $line]} {
            return 1
        }
    }
    return 0
}

test failures-1.1 {an Error line voids the run} -body {
    list [Voids "Error: no such parameter cf."] [Voids "  ERROR: singular matrix"]
} -result {1 1}

test failures-1.2 {a measure named error does not} -body {
    list [Voids "error = 3.2e-3"] [Voids "Error = 1"] [Voids "Errors found: 0"]
} -result {0 0 0}

test failures-1.3 {a failed measure voids the run} -body {
    Voids " meas tran x when v(out)=0.9 rise=1 failed!"
} -result 1

test failures-1.4 {an alter that ngspice cuts short voids the run} -body {
    Voids "alter: too many args."
} -result 1

cleanupTests
