# Trim controller figure tests

package require Tcl 8.6
package require tcltest
namespace import tcltest::*
if {[info exists ::argv]} {
    configure -verbose {pass skip body error} {*}$::argv
}

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts logic_figures.tcl]
namespace import sintrim::logic::*
set cases [file join $here cases]

proc Scratch {text} {
    set channel [file tempfile path sintrim_logic]
    puts -nonewline $channel $text
    close $channel
    lappend ::scratchFiles $path
    return $path
}
set scratchFiles {}

# Figures printed by a bench

set benchOutput {40 pixels, target 1000 e- at the code edges
pixel 3 (edge below): code 1, expected 1, 12.70 us
wrong codes: 2, protocol faults: 1, uncovered codes: 0
pixels = 40
failures = 3
reset_unknowns = 0
}

test figures-1 {counts are read by name} -body {
    dict get [read_figures $benchOutput {failures reset_unknowns}] failures
} -result 3

test figures-2 {a figure of zero is read as zero} -body {
    dict get [read_figures $benchOutput {failures reset_unknowns}] reset_unknowns
} -result 0

test figures-3 {a missing figure fails} -body {
    read_figures [string map {"reset_unknowns = 0" ""} $benchOutput] {failures reset_unknowns}
} -returnCodes error -result "no reset_unknowns in the output"

test figures-4 {a figure printed twice fails} -body {
    read_figures "$benchOutput\nfailures = 0\n" {failures reset_unknowns}
} -returnCodes error -result "failures is printed twice"

test figures-5 {a garbled count fails} -body {
    read_figures [string map {"failures = 3" "failures = x3"} $benchOutput] {failures reset_unknowns}
} -returnCodes error -match glob -result "failures is not a number*"

test figures-6 {an empty output fails} -body {
    read_figures "" {failures}
} -returnCodes error -result "no failures in the output"

test figures-7 {a slack that is not a number fails} -body {
    read_figures "setup_slack_ns = nan\n" {setup_slack_ns} double
} -returnCodes error -match glob -result "setup_slack_ns is not a number*"

test figures-8 {slacks are read as reals} -body {
    dict get [read_figures "setup_slack_ns = -0.125\n" {setup_slack_ns} double] setup_slack_ns
} -result -0.125

# Router DRC reports
# router_drc.rpt is OpenROAD's check_drc on a routed trim controller in which
# one flip-flop was moved onto another after routing.

test drc-1 {each violation of a router report is counted} -body {
    drc_violations [file join $cases router_drc.rpt]
} -result 3

test drc-2 {an empty report has no violation} -body {
    drc_violations [Scratch ""]
} -result 0

test drc-3 {a missing report fails} -body {
    drc_violations [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result "no DRC report*"

test drc-4 {an unread line fails} -body {
    drc_violations [Scratch "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1.0, 2.0) - (1.5, 2.5) on Layer met1\nsomething else\n"]
} -returnCodes error -match glob -result "unread line*"

test drc-5 {a violation without its box fails} -body {
    drc_violations [Scratch "violation type: Short\n\tsrcs: net:a net:b\n"]
} -returnCodes error -match glob -result "*1 violations but 0 boxes"

# Worst slack over the corners

test slack-1 {the smaller slack is taken, slow corner worse} -body {
    worst_corner {slow 17.2 fast 19.06}
} -result 17.2

test slack-2 {the smaller slack is taken, fast corner worse} -body {
    worst_corner {slow 0.89 fast 0.094}
} -result 0.094

test slack-3 {a negative slack wins} -body {
    worst_corner {slow 0.3 fast -0.2}
} -result -0.2

test slack-4 {a corner without a number fails} -body {
    worst_corner {slow 0.3 fast NaN}
} -returnCodes error -match glob -result "the fast corner gives no slack*"

test slack-5 {an unconstrained design fails} -body {
    worst_corner {slow 1e+30 fast 1e+30}
} -returnCodes error -result "the slow corner has no constrained path"

test slack-6 {no corner fails} -body {
    worst_corner {}
} -returnCodes error -result "no corner was timed"

# Derate read back from arrivals

proc Near {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) < 1e-6}
}
customMatch near Near

test derate-1 {5 % late and early gives 5} -body {
    derate_percent 6.3e-9 6.0e-9 3.8e-10 4.0e-10
} -match near -result 5.0

test derate-2 {the smaller of late and early, late smaller} -body {
    derate_percent 6.24e-9 6.0e-9 3.6e-10 4.0e-10
} -match near -result 4.0

test derate-3 {the smaller of late and early, early smaller} -body {
    derate_percent 6.6e-9 6.0e-9 3.88e-10 4.0e-10
} -match near -result 3.0

test derate-4 {a derate applied the wrong way round is negative} -body {
    derate_percent 5.7e-9 6.0e-9 4.2e-10 4.0e-10
} -match near -result -5.0

test derate-5 {a missing arrival fails} -body {
    derate_percent 6.3e-9 "" 3.8e-10 4.0e-10
} -returnCodes error -match glob -result "not an arrival time*"

foreach path $scratchFiles {
    file delete $path
}
cleanupTests
