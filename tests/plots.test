# Datasheet plot reader tests

package require Tcl 8.6
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts datasheet_plots.tcl]
set cases [file join $here cases plots]

test figure-1.1 {the last value printed under a name} -body {
    sintrim::plots::log_figure [file join $cases trim tt_sample_10 command.log] thr_trimmed_e
} -result 1012.5

test figure-1.2 {a name not printed is an error} -body {
    sintrim::plots::log_figure [file join $cases trim tt_sample_2 command.log] thr_untrimmed_e
} -returnCodes error -match glob -result {*no number for thr_untrimmed_e}

test figure-1.3 {a garbled number is an error} -body {
    sintrim::plots::log_figure [file join $cases garbled command.log] thr_trimmed_e
} -returnCodes error -match glob -result {*no number*}

test figure-1.4 {a missing log is an error} -body {
    sintrim::plots::log_figure [file join $cases none command.log] thr_trimmed_e
} -returnCodes error -match glob -result {log not found*}

test samples-1.1 {samples in numeric order, not name order} -body {
    sintrim::plots::sample_figures [file join $cases trim] tt thr_trimmed_e
} -result {990.5 1030.5 1012.5}

test samples-1.2 {a corner with no samples is an error} -body {
    sintrim::plots::sample_figures [file join $cases trim] ff_hot thr_trimmed_e
} -returnCodes error -match glob -result {no samples of ff_hot*}

cleanupTests
