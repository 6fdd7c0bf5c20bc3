# Model fit tests

package require Tcl 8.6
package require tcltest
namespace import tcltest::*
if {[info exists ::argv]} {
    configure -verbose {pass skip body error} {*}$::argv
}

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts model_fit.tcl]
namespace import sintrim::fit::*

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

# Relative tolerance: each value within a share of the expected one
proc Close {expected actual} {
    lassign $expected values share
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach value $values result $actual {
        if {![string is double -strict $result] || abs($result - $value) > $share * abs($value)} {
            return 0
        }
    }
    return 1
}
customMatch close Close

# Linear systems

test solve-1.1 {a 3 by 3 system with a pivot swap} -body {
    solve {{0 2 1} {1 1 1} {2 1 -1}} {5 4 3}
} -match near -result {{1 2 1} 1e-12}

test solve-2.1 {a singular matrix is an error} -body {
    solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {*singular*}

test solve-2.2 {a short row is an error} -body {
    solve {{1 2} {3}} {1 2}
} -returnCodes error -match glob -result {*columns*}

test solve-2.3 {a garbled entry is an error} -body {
    solve {{1 x} {3 4}} {1 2}
} -returnCodes error -match glob -result {*not a finite number*}

# Levenberg-Marquardt on a decay with a known answer

# Samples of a exp(-t/tau) every 50 ns; the residual command compares a trial
proc Decay {amplitude tau} {
    set values {}
    for {set index 0} {$index < 20} {incr index} {
        lappend values [expr {$amplitude * exp(-$index * 50e-9 / $tau)}]
    }
    return $values
}
set decayTarget [Decay 0.013 180e-9]
proc DecayResiduals {target point} {
    lassign $point amplitude tau
    lmap model [Decay $amplitude $tau] value $target {expr {($model - $value) / 0.013}}
}

test lm-1.1 {recovers amplitude and time constant from a factor 2 away} -body {
    dict get [levenberg_marquardt [list DecayResiduals $decayTarget] {0.006 400e-9} \
        -iterations 50 -tolerance 1e-12] parameters
} -match close -result {{0.013 180e-9} 1e-3}

test lm-1.2 {from the other side too} -body {
    dict get [levenberg_marquardt [list DecayResiduals $decayTarget] {0.03 90e-9} \
        -iterations 50 -tolerance 1e-12] parameters
} -match close -result {{0.013 180e-9} 1e-3}

test lm-1.3 {the sum of squares at the answer is near zero} -body {
    dict get [levenberg_marquardt [list DecayResiduals $decayTarget] {0.006 400e-9} \
        -iterations 50 -tolerance 1e-12] cost
} -match near -result {0 1e-10}

test lm-1.4 {a bound holds the time constant below the answer} -body {
    lindex [dict get [levenberg_marquardt [list DecayResiduals $decayTarget] {0.006 100e-9} \
        -iterations 50 -tolerance 1e-12 -lower {1e-3 10e-9} -upper {1 150e-9}] parameters] 1
} -match close -result {150e-9 1e-9}

test lm-1.5 {a start outside the bounds is brought inside} -body {
    set tau [lindex [dict get [levenberg_marquardt [list DecayResiduals $decayTarget] \
        {0.013 900e-9} -iterations 1 -lower {1e-3 10e-9} -upper {1 500e-9}] parameters] 1]
    expr {$tau <= 500e-9 * (1 + 1e-12) && $tau > 100e-9}
} -result 1

test lm-2.5 {crossed bounds are an error} -body {
    levenberg_marquardt [list DecayResiduals $decayTarget] {0.013 180e-9} \
        -lower {1 1} -upper {0.1 2}
} -returnCodes error -match glob -result {*not below*}

test lm-2.6 {bounds of the wrong length are an error} -body {
    levenberg_marquardt [list DecayResiduals $decayTarget] {0.013 180e-9} -lower {1}
} -returnCodes error -match glob -result {*2 parameters*}

test lm-2.1 {a parameter at zero is an error} -body {
    levenberg_marquardt [list DecayResiduals $decayTarget] {0 180e-9}
} -returnCodes error -match glob -result {*positive*}

proc Garbled {point} {
    return {0.1 nan 0.3}
}
test lm-2.2 {a garbled residual is an error} -body {
    levenberg_marquardt Garbled {1 1}
} -returnCodes error -match glob -result {*not a finite number*}

set calls 0
proc Shrinking {point} {
    incr ::calls
    if {$::calls > 1} {
        return {0.1 0.2}
    }
    return {0.1 0.2 0.3}
}
test lm-2.3 {residuals that change in number are an error} -body {
    levenberg_marquardt Shrinking {1 1}
} -returnCodes error -match glob -result {*expected*}

test lm-2.4 {a failing command is an error} -body {
    levenberg_marquardt {error "simulation failed"} {1 1}
} -returnCodes error -result {simulation failed}

# Least squares with nonnegative coefficients

test nnls-1.1 {two columns with a known mix} -body {
    nonnegative_least_squares {{1 0 1 2} {0 1 1 1}} {3 2 5 8}
} -match near -result {{3 2} 1e-12}

test nnls-1.2 {a column that would take a negative weight is left out} -body {
    nonnegative_least_squares {{1 1 1} {1 2 3}} {3 2 1}
} -match near -result {{2 0} 1e-12}

test nnls-2.1 {columns of another length are an error} -body {
    nonnegative_least_squares {{1 2} {1 2 3}} {1 2 3}
} -returnCodes error -match glob -result {*length*}

test nnls-2.2 {a garbled target is an error} -body {
    nonnegative_least_squares {{1 2}} {1 y}
} -returnCodes error -match glob -result {*not a finite number*}

# Straight line and ToT linearity

test line-1.1 {slope and intercept of points on a line} -body {
    line {2000 4000 8000 16000} {0.3 0.34 0.42 0.58}
} -match near -result {{2e-5 0.26} 1e-12}

test line-2.1 {one x value is an error} -body {
    line {1 1} {1 2}
} -returnCodes error -match glob -result {*two different*}

test linearity-1.1 {points on a line deviate by nothing} -body {
    linearity_pct {2000 4000 8000 16000} {0.3 0.34 0.42 0.58}
} -match near -result {0 1e-9}

# One point 10 % off y = x on x 1 to 4 moves the least-squares line to
# 0.98 x + 0.1, so the worst distance is at x 1: 0.08 from 1.08, 7.407 %.
# With the point low the line is 1.02 x - 0.1, and 0.08 from 0.92 is 8.696 %.
test linearity-1.2 {one point high, worst distance against the fitted line} -body {
    linearity_pct {1 2 3 4} {1 2.2 3 4}
} -match near -result {7.407407 1e-5}

test linearity-1.3 {the same point low} -body {
    linearity_pct {1 2 3 4} {1 1.8 3 4}
} -match near -result {8.695652 1e-5}

# The transistor channel's ToT at tt, as the model bench measured it,
# bends like a logarithm
test linearity-1.4 {a logarithmic ToT is far from a line} -body {
    linearity_pct {2000 4000 8000 16000} {0.319 0.445 0.522 0.622}
} -match near -result {13.80 0.01}

test linearity-2.1 {a garbled ToT is an error} -body {
    linearity_pct {2000 4000} {0.3 -}
} -returnCodes error -match glob -result {*not a finite number*}

# Worst relative error

test error-1.1 {the worst of the charges, model high} -body {
    worst_error_pct {0.33 0.45 0.52 0.62} {0.30 0.45 0.52 0.62}
} -match near -result {10 1e-9}

test error-1.2 {the worst of the charges, model low, other order} -body {
    worst_error_pct {0.62 0.52 0.45 0.27} {0.62 0.52 0.45 0.30}
} -match near -result {10 1e-9}

test error-1.3 {a larger error later in the list wins} -body {
    worst_error_pct {0.31 0.45 0.52 0.682} {0.30 0.45 0.52 0.62}
} -match near -result {10 1e-9}

test error-2.1 {lists of different lengths are an error} -body {
    worst_error_pct {1 2} {1}
} -returnCodes error -match glob -result {*same*}

test error-2.2 {a reference of zero is an error} -body {
    worst_error_pct {1} {0}
} -returnCodes error -match glob -result {*positive*}

test error-2.3 {a missing model value is an error} -body {
    worst_error_pct {} {}
} -returnCodes error -match glob -result {*nonzero*}

# Resampling

test resample-1.1 {linear interpolation between samples} -body {
    resample {0 1 2 4} {0 10 20 0} {0.5 3 4}
} -match near -result {{5 10 0} 1e-12}

test resample-2.1 {a time outside the trace is an error} -body {
    resample {0 1 2} {0 1 2} {3}
} -returnCodes error -match glob -result {*outside*}

test resample-2.2 {a garbled trace is an error} -body {
    resample {0 1 2} {0 x 2} {1}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
