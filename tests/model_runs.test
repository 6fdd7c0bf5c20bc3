# Model run helper tests

package require Tcl 8.6
package require tcltest
namespace import tcltest::*
if {[info exists ::argv]} {
    configure -verbose {pass skip body error} {*}$::argv
}

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts model_runs.tcl]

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

# A pulse on a 0.5 V base, injected at 100 ns: a linear rise of 10 mV over
# 100 ns, then a linear fall of 0.07 mV/ns through the base to -5 mV
proc Pulse {{end 600e-9}} {
    set times {}
    set values {}
    for {set index 0} {$index * 1e-9 <= $end} {incr index} {
        set time [expr {$index * 1e-9}]
        if {$time <= 100e-9} {
            set height 0.0
        } elseif {$time <= 200e-9} {
            set height [expr {($time - 100e-9) * 1e5}]
        } else {
            set height [expr {max(-0.005, 0.01 - ($time - 200e-9) * 7e4)}]
        }
        lappend times $time
        lappend values [expr {0.5 + $height}]
    }
    list $times $values
}

# Samples that the preamplifier fit compares

test targets-1.1 {height and the first samples, base removed} -body {
    lassign [sintrim::model::PulseTargets {*}[Pulse]] times values height
    list $height {*}[lrange $values 0 2]
} -match near -result {{0.01 0 0.001 0.002} 1e-9}

test targets-1.2 {samples stop once the pulse is 2 mV below its base} -body {
    lassign [sintrim::model::PulseTargets {*}[Pulse]] times values height
    list [lindex $times end] [lindex $values end]
} -match near -result {{370e-9 -0.0019} 1e-9}

test targets-2.1 {a garbled trace is an error} -body {
    sintrim::model::PulseTargets {0 100e-9 200e-9} {0.5 x 0.5}
} -returnCodes error -match glob -result {*not a finite number*}

# Discriminator stimulus from the preamplifier's pulses

# Gain 5 uV/e-: the rest is 5 mV, and a pulse is cut 200 ns after it falls
# below 2.5 mV, which the pulse above does at 307 ns, so first on the 310 ns
# sample; the sample after 510 ns, at 515 ns, is the last kept.
test stimulus-1.1 {rest level and the cut of each pulse} -body {
    set pulse [Pulse]
    set stimulus [sintrim::model::Stimulus [dict create gain 5e-6 \
        trace_2000 $pulse trace_16000 $pulse]]
    lassign [dict get $stimulus pulses 2000] times heights
    list [dict get $stimulus rest] [lindex $times end] [lindex $heights 20]
} -match near -result {{0.005 415e-9 0.01} 1e-9}

test stimulus-2.1 {a pulse that stays up within the run is an error} -body {
    set pulse [Pulse 300e-9]
    sintrim::model::Stimulus [dict create gain 5e-6 trace_2000 $pulse trace_16000 $pulse]
} -returnCodes error -match glob -result {*does not fall below 500 e-*}

# Discriminator events about a trip

test events-1.1 {the first step starts at rest, rises at its slope and holds} -body {
    set stimulus [dict create rest 0.006 pulses [dict create]]
    lassign [sintrim::model::EventWave 0.5 $stimulus] points windows stop
    lrange $points 0 7
} -match near -result {{0 0.494 0.5e-6 0.494 0.516e-6 0.502 0.716e-6 0.502} 1e-12}

test events-1.2 {each event has a window, the pulses after the steps} -body {
    set stimulus [dict create rest 0.006 pulses [dict create 2000 {{0 1e-7} {0 0.01}}]]
    lassign [sintrim::model::EventWave 0.5 $stimulus] points windows stop
    list [llength $windows] [expr {[lindex $windows end 1] - [lindex $points end-1]}] \
        [lindex $points end]
} -match near -result {{5 0 0.504} 1e-12}

test labels-1.1 {a label for every window} -body {
    llength [sintrim::model::event_labels]
} -result 6

# Compiling the model

test compile-2.1 {a missing source is an error} -body {
    sintrim::model::compile [file join [temporaryDirectory] nosuch.va] \
        [file join [temporaryDirectory] nosuch.osdi]
} -returnCodes error -match glob -result {*openvaf failed*}

cleanupTests
