# Figures of the trim controller's benches

package require Tcl 8.6
namespace eval sintrim::logic {
    namespace export read_figures drc_violations worst_corner derate_percent
}

# Finite number, which Tcl's "string is double" alone does not ensure
proc sintrim::logic::IsNumber {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![catch {expr {abs($value) < Inf}} finite] && $finite}]
}

# Read "name = value" lines, each named figure exactly once
# A figure that is missing, repeated or not a number of the given type is an
# error, so that a bench that stopped early cannot pass.
proc sintrim::logic::read_figures {text names {type integer}} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$name is printed twice"
        }
        if {![string is $type -strict $value] || ![IsNumber $value]} {
            error "$name is not a number: \"$value\""
        }
        if {$type eq "integer" && $value < 0} {
            error "$name is a negative count: $value"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no $name in the output"
        }
    }
    return $found
}

# Count the violations in a DRC report of OpenROAD's detailed router
proc sintrim::logic::drc_violations {path} {
    if {![file isfile $path]} {
        error "no DRC report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set number {\s*-?[0-9.]+\s*}
    set violations 0
    set boxes 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        } elseif {[regexp {^violation type: \S} $line]} {
            incr violations
        } elseif {[regexp {^\s+srcs:} $line]} {
            continue
        } elseif {[regexp "^\\s+bbox = \\(${number},${number}\\) - \\(${number},${number}\\) on Layer \\S+$" $line]} {
            incr boxes
        } else {
            error "unread line in $path: $line"
        }
    }
    if {$boxes != $violations} {
        error "$path lists $violations violations but $boxes boxes"
    }
    return $violations
}

# Worst slack over the corners, from a dictionary of corner and slack in ns
proc sintrim::logic::worst_corner {slacks} {
    if {[dict size $slacks] == 0} {
        error "no corner was timed"
    }
    set worst ""
    dict for {corner slack} $slacks {
        if {![IsNumber $slack]} {
            error "the $corner corner gives no slack: \"$slack\""
        }
        # OpenSTA reports a huge slack where nothing is constrained
        if {abs($slack) > 1e6} {
            error "the $corner corner has no constrained path"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# Derate in percent, read back from one path's arrival with and without it
# The smaller of the late increase and the early decrease is returned.
proc sintrim::logic::derate_percent {lateDerated latePlain earlyDerated earlyPlain} {
    foreach value [list $lateDerated $latePlain $earlyDerated $earlyPlain] {
        if {![IsNumber $value] || $value <= 0} {
            error "not an arrival time: \"$value\""
        }
    }
    set late [expr {100.0 * ($lateDerated / $latePlain - 1.0)}]
    set early [expr {100.0 * (1.0 - $earlyDerated / $earlyPlain)}]
    return [expr {min($late, $early)}]
}
