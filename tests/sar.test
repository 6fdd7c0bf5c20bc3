# Trim controller bench tests

package require Tcl 8.6
package require tcltest
namespace import tcltest::*
if {[info exists ::argv]} {
    configure -verbose {pass skip body error} {*}$::argv
}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts trim_code.tcl]
namespace import sintrim::trim::*

set library [file join $root build cosim sintrim_trim_sar_cosim.so]

# Run the controller on the stand-in channel and return its code
proc StandIn {cut atRest stop} {
    global root library
    set channel [file tempfile path sar_wiring.cir]
    puts $channel "sintrim trim controller on a stand-in channel"
    foreach line [controller_lines $library 10e-15 1e-6] {
        puts $channel $line
    }
    puts $channel ".param cut=$cut at_rest=$atRest"
    puts $channel ".include \"[file join $root benches sar_controller.spice]\""
    puts $channel ".include \"[file join $root tests cases sar_standin.spice]\""
    puts $channel ".end"
    close $channel
    puts "stand-in channel with cut $cut, at_rest $atRest"
    set session [sintrim::session::start $path]
    set status [catch {controller_code session 1.8 $stop} result]
    sintrim::session::stop session
    file delete $path
    if {$status} {
        error $result
    }
    dict get $result code
}

# Code from the trim pins

test levels-1.1 {bit 0 comes first} -body {
    list [code_from_levels {1.8 0 0 1.8} 1.8] [code_from_levels {0 1.8 1.8 0} 1.8]
} -result {9 6}

test levels-1.2 {levels near the rails count} -body {
    code_from_levels {1.5 0.2 1.6 0.1} 1.8
} -result 5

test levels-2.1 {a level between the rails is an error} -body {
    code_from_levels {1.8 0.9 0 0} 1.8
} -returnCodes error -match glob -result {*bit 1*neither low nor high*}

test levels-2.2 {a garbled level is an error} -body {
    code_from_levels {1.8 high 0 0} 1.8
} -returnCodes error -match glob -result {*bit 1*not a number*}

test levels-2.3 {three levels are an error} -body {
    code_from_levels {1.8 0 0} 1.8
} -returnCodes error -match glob -result {*expected 4*}

# Controller's deck lines

test lines-1.1 {the injection puts 1000 e- through Cinj} -body {
    set lines [controller_lines $library 10e-15 1e-6]
    regexp {inject_level=(\S+)} [lindex $lines 1] -> level
    format %.6f $level
} -result 0.883978

test lines-2.1 {a missing library is an error} -body {
    controller_lines /nonexistent/sintrim_trim_sar_cosim.so 10e-15 1e-6
} -returnCodes error -match glob -result {*missing*make cosim*}

# Controller's wiring on the stand-in channel

test wiring-1.1 {a channel that fires from code 6 up ends at 5} -body {
    StandIn 6 0 14.5e-6
} -result 5

test wiring-1.2 {a channel that fires from code 10 up ends at 9} -body {
    StandIn 10 0 14.5e-6
} -result 9

test wiring-1.3 {a channel that never fires ends at 15} -body {
    StandIn 16 0 14.5e-6
} -result 15

test wiring-1.4 {a channel that fires at rest ends at 0} -body {
    StandIn 6 1 14.5e-6
} -result 0

test wiring-2.1 {a search cut short is an error} -body {
    StandIn 6 0 5e-6
} -returnCodes error -match glob -result {*done never rose*}

cleanupTests
