# Macro-pixel trim arithmetic tests

package require Tcl 8.6
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts macro_trim.tcl]
namespace import sintrim::macro::*

set nominal {vos 0.001 cf 20e-15 gain 7e-6 model_gain 6.5e-6 step 0.975e-3 threshold_e 780}

# DC threshold of a model pixel at code 8: it trips where PRE exceeds REF, VTH
# less the code's drop, by its offset
proc ModelThreshold {nominal parameters} {
    set headroom [expr {[dict get $nominal model_gain] * [dict get $nominal threshold_e] \
        + 8 * [dict get $nominal step] - [dict get $nominal vos]}]
    expr {($headroom - 8 * [dict get $parameters step] + [dict get $parameters vos]) \
        / [dict get $parameters gain]}
}

test pixel-1.1 {a pixel above nominal gets a higher offset} -body {
    set pixel [pixel_parameters $nominal {shift_e 100 gain 7e-6 step_e 150} 8]
    format "%.6g %.6g %.6g" [dict get $pixel vos] [dict get $pixel step] [dict get $pixel cf]
} -result {0.00165 0.000975 2e-14}

test pixel-1.2 {a pixel below nominal gets a lower offset} -body {
    set pixel [pixel_parameters $nominal {shift_e -100 gain 7e-6 step_e 150} 8]
    format "%.6g" [dict get $pixel vos]
} -result 0.00035

test pixel-1.3 {with other gain and step the threshold still moves by the shift} -body {
    set pixel [pixel_parameters $nominal {shift_e -50 gain 7.7e-6 step_e 160} 8]
    format "%.3f" [ModelThreshold $nominal $pixel]
} -result 730.000

test pixel-1.4 {twice the gain halves Cf and doubles the step in volts} -body {
    set pixel [pixel_parameters $nominal {shift_e 0 gain 14e-6 step_e 150} 8]
    format "%.6g %.6g" [dict get $pixel cf] [dict get $pixel step]
} -result {1e-14 0.00195}

test pixel-2.1 {a missing sample figure is an error} -body {
    pixel_parameters $nominal {shift_e 0 gain 7e-6} 8
} -returnCodes error -match glob -result {*lacks step_e}

test pixel-2.2 {a garbled gain is an error} -body {
    pixel_parameters $nominal {shift_e 0 gain 7e-6x step_e 150} 8
} -returnCodes error -match glob -result {*pixel gain must be a positive number*}

test pixel-2.3 {a code outside 0 to 15 is an error} -body {
    pixel_parameters $nominal {shift_e 0 gain 7e-6 step_e 150} 16
} -returnCodes error -match glob -result {*0 to 15*}

# Array whose pixels fire at or above their own thresholds
proc FakeArray {thresholds charges} {
    set fires {}
    foreach threshold $thresholds charge $charges {
        lappend fires [expr {$charge >= $threshold}]
    }
    return $fires
}

test bisect-1.1 {each pixel lands on its own threshold, in order} -body {
    set found [bisect_all {120 200 0} 50 12 {FakeArray {100 250 -40}}]
    lmap value $found {format %.1f $value}
} -result {100.0 250.0 -40.0}

test bisect-1.2 {the same pixels in the other order} -body {
    set found [bisect_all {0 200 120} 50 12 {FakeArray {-40 250 100}}]
    lmap value $found {format %.1f $value}
} -result {-40.0 250.0 100.0}

test bisect-1.3 {a threshold far off the center is reached by widening} -body {
    format %.1f [lindex [bisect_all {0} 50 14 {FakeArray {420}}] 0]
} -result 420.0

test bisect-2.1 {a pixel that never fires is an error} -body {
    bisect_all {0 0} 50 4 {FakeArray {10 1e9}} 3
} -returnCodes error -match glob -result {pixels 1 not bracketed*}

test bisect-2.2 {a test with the wrong count is an error} -body {
    proc ShortArray {charges} {return 1}
    bisect_all {0 0} 50 4 ShortArray
} -returnCodes error -match glob -result {*1 results for 2 pixels}

test bisect-2.3 {a garbled center is an error} -body {
    bisect_all {0 abc} 50 4 {FakeArray {10 10}}
} -returnCodes error -match glob -result {*not "abc"}

test header-1.1 {mismatch switched on and the seed replaced} -body {
    pixel_header ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n" 7
} -result ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=7\n.temp 27\n"

test header-1.2 {a header without a seed gets one} -body {
    pixel_header ".param MC_MM_SWITCH=1\n" 12
} -result ".param MC_MM_SWITCH=1\n.option seed=12\n"

test header-2.1 {a header without the mismatch switch is an error} -body {
    pixel_header ".temp 27\n" 3
} -returnCodes error -match glob -result {*MC_MM_SWITCH 0 times*}

test header-2.2 {a seed of zero is an error} -body {
    pixel_header ".param MC_MM_SWITCH=0\n" 0
} -returnCodes error -match glob -result {seed must be*}

cleanupTests
