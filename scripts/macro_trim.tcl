# Macro-pixel trim arithmetic

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval sintrim::macro {
    namespace export pixel_parameters bisect_all pixel_header
}

proc sintrim::macro::Positive {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what must be a positive number, not \"$value\""
    }
    return $value
}

# Model parameters of one pixel from its transistor sample
# The pixel's DC threshold at the reference code must lie shift_e electrons from
# the mismatch-free model's, with the pixel's own gain and step. Gain and step
# follow the transistors' ratios to nominal, and the discriminator's offset
# takes up the rest: the model trips where PRE exceeds REF by the offset, so a
# higher offset raises the threshold.
proc sintrim::macro::pixel_parameters {nominal sample referenceCode} {
    foreach key {vos cf gain model_gain step threshold_e} {
        if {![dict exists $nominal $key]} {
            error "nominal parameters lack $key"
        }
    }
    foreach key {shift_e gain step_e} {
        if {![dict exists $sample $key]} {
            error "pixel sample lacks $key"
        }
    }
    if {![string is entier -strict $referenceCode] || $referenceCode < 0 || $referenceCode > 15} {
        error "reference code must be 0 to 15, not \"$referenceCode\""
    }
    set shift [dict get $sample shift_e]
    if {![string is double -strict $shift]} {
        error "pixel shift must be a number, not \"$shift\""
    }
    set gainRatio [expr {[Positive [dict get $sample gain] "pixel gain"] \
        / [Positive [dict get $nominal gain] "nominal gain"]}]
    set nominalGain [Positive [dict get $nominal model_gain] "nominal model gain"]
    set gain [expr {$nominalGain * $gainRatio}]
    set step [expr {[Positive [dict get $sample step_e] "pixel step"] * $gain}]
    set vos [expr {[dict get $nominal vos] + $referenceCode * ($step - [dict get $nominal step]) \
        + ($gain - $nominalGain) * [dict get $nominal threshold_e] + $gain * $shift}]
    dict create cf [expr {[dict get $nominal cf] / $gainRatio}] vos $vos step $step gain $gain
}

# Thresholds of many pixels at once by bisecting each one's charge
# test gets one charge a pixel and returns one 0 or 1 a pixel, so that every
# pixel of an array shares each simulation. A pixel that is not bracketed by
# center +- halfWidth has its bracket widened on the failing side, at most
# widen times.
proc sintrim::macro::bisect_all {centers halfWidth steps test {widen 6}} {
    set count [llength $centers]
    if {$count == 0} {
        error "no pixels to bisect"
    }
    Positive $halfWidth "half width"
    if {![string is entier -strict $steps] || $steps < 0} {
        error "steps must be a count, not \"$steps\""
    }
    foreach center $centers {
        if {![string is double -strict $center]} {
            error "center must be a number, not \"$center\""
        }
        lappend lows [expr {$center - $halfWidth}]
        lappend highs [expr {$center + $halfWidth}]
    }

    # widen until every low end is quiet and every high end fires
    set lowFires [Trial $test $lows $count]
    set highFires [Trial $test $highs $count]
    set widened 0
    while {1} {
        set open {}
        for {set index 0} {$index < $count} {incr index} {
            if {[lindex $lowFires $index] || ![lindex $highFires $index]} {
                lappend open $index
            }
        }
        if {[llength $open] == 0} {
            break
        }
        if {$widened >= $widen} {
            error "pixels [join $open {, }] not bracketed after $widened widenings"
        }
        foreach index $open {
            set width [expr {[lindex $highs $index] - [lindex $lows $index]}]
            if {[lindex $lowFires $index]} {
                lset lows $index [expr {[lindex $lows $index] - $width}]
            } else {
                lset highs $index [expr {[lindex $highs $index] + $width}]
            }
        }
        set lowFires [Trial $test $lows $count]
        set highFires [Trial $test $highs $count]
        incr widened
    }

    # halve every bracket together
    for {set step 0} {$step < $steps} {incr step} {
        set middles {}
        foreach low $lows high $highs {
            lappend middles [expr {($low + $high) / 2.0}]
        }
        set fires [Trial $test $middles $count]
        for {set index 0} {$index < $count} {incr index} {
            if {[lindex $fires $index]} {
                lset highs $index [lindex $middles $index]
            } else {
                lset lows $index [lindex $middles $index]
            }
        }
    }
    set result {}
    foreach low $lows high $highs {
        lappend result [expr {($low + $high) / 2.0}]
    }
    return $result
}

proc sintrim::macro::Trial {test charges count} {
    set fires [uplevel #0 [linsert $test end $charges]]
    if {[llength $fires] != $count} {
        error "test gave [llength $fires] results for $count pixels"
    }
    foreach value $fires {
        if {$value ni {0 1}} {
            error "test gave \"$value\", not 0 or 1"
        }
    }
    return $fires
}

# Header of one pixel: the corner's header with mismatch on and the pixel's seed
proc sintrim::macro::pixel_header {text seed} {
    if {![string is entier -strict $seed] || $seed < 1} {
        error "seed must be a positive count, not \"$seed\""
    }
    set switches [regsub -all -line {^([ \t]*\.param[ \t]+MC_MM_SWITCH[ \t]*=[ \t]*)[01][ \t]*$} $text {\11} text]
    if {$switches != 1} {
        error "the header sets MC_MM_SWITCH $switches times, not once"
    }
    set seeds [regsub -all -line {^[ \t]*\.option[ \t]+seed[ \t]*=[ \t]*\d+[ \t]*$} $text ".option seed=$seed" text]
    if {$seeds > 1} {
        error "the header sets the seed $seeds times"
    }
    if {$seeds == 0} {
        append text ".option seed=$seed\n"
    }
    return $text
}
