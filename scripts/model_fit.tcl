# Fits for the channel model

package require Tcl 8.6
package provide sintrim::fit 1.0

namespace eval sintrim::fit {
    namespace export solve levenberg_marquardt nonnegative_least_squares line \
        linearity_pct worst_error_pct resample
}

# Input checks

proc sintrim::fit::Number {value what} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || abs($number) > 1.7976931348623157e308} {
        error "$what is not a finite number: \"$value\""
    }
    return $number
}

proc sintrim::fit::Numbers {values what} {
    set numbers {}
    foreach value $values {
        lappend numbers [Number $value $what]
    }
    return $numbers
}

# Linear system A x = b by elimination with partial pivoting
# A is a list of rows.
proc sintrim::fit::solve {matrix vector} {
    set size [llength $vector]
    if {[llength $matrix] != $size} {
        error "matrix has [llength $matrix] rows for $size unknowns"
    }
    for {set row 0} {$row < $size} {incr row} {
        set line [Numbers [lindex $matrix $row] matrix]
        if {[llength $line] != $size} {
            error "matrix row $row has [llength $line] columns, $size needed"
        }
        lappend line [Number [lindex $vector $row] vector]
        set augmented($row) $line
    }

    # eliminate below each pivot
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $augmented($row) $column])
                    > abs([lindex $augmented($pivot) $column])} {
                set pivot $row
            }
        }
        if {[lindex $augmented($pivot) $column] == 0.0} {
            error "matrix is singular"
        }
        if {$pivot != $column} {
            set swap $augmented($pivot)
            set augmented($pivot) $augmented($column)
            set augmented($column) $swap
        }
        set top $augmented($column)
        set lead [lindex $top $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $augmented($row) $column] / $lead}]
            set updated {}
            foreach value $augmented($row) above $top {
                lappend updated [expr {$value - $factor * $above}]
            }
            set augmented($row) $updated
        }
    }

    # substitute back
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $augmented($row) $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $augmented($row) $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $augmented($row) $row]}]
    }
    return $solution
}

# Residuals of a command at a point, checked
proc sintrim::fit::Residuals {command point count} {
    set values [uplevel #0 [linsert $command end $point]]
    set values [Numbers $values residual]
    if {$count >= 0 && [llength $values] != $count} {
        error "residual command gave [llength $values] values, [expr {$count}] expected"
    }
    if {[llength $values] == 0} {
        error "residual command gave no values"
    }
    return $values
}

proc sintrim::fit::SumOfSquares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Levenberg-Marquardt on positive parameters
# The command gets a list of parameter values and returns the residuals. The
# search runs on the logarithms of the parameters, so that every one stays
# positive and a step is a ratio. The Jacobian is taken by forward
# differences of 1 % in each parameter. Bounds, where given, hold every
# parameter between its lower and upper value. It stops after a count of
# iterations, or when a step no longer lowers the sum of squares by the
# relative tolerance. Returns a dict of the parameters, the sum of squares
# and the iterations used.
proc sintrim::fit::levenberg_marquardt {command start args} {
    set iterations 20
    set tolerance 1e-4
    set lower {}
    set upper {}
    foreach {option value} $args {
        switch -- $option {
            -iterations { set iterations $value }
            -tolerance { set tolerance $value }
            -lower { set lower $value }
            -upper { set upper $value }
            default {
                error "unknown option \"$option\": should be -iterations, -tolerance, -lower or -upper"
            }
        }
    }
    if {![string is entier -strict $iterations] || $iterations < 1} {
        error "iterations must be a positive integer, not \"$iterations\""
    }
    set logs {}
    foreach value [Numbers $start start] {
        if {$value <= 0} {
            error "parameters must be positive, got $value"
        }
        lappend logs [expr {log($value)}]
    }
    set size [llength $logs]
    if {$size == 0} {
        error "no parameters to fit"
    }
    set floors [Bounds $lower $size -Inf lower]
    set ceilings [Bounds $upper $size Inf upper]
    foreach floor $floors ceiling $ceilings {
        if {$floor >= $ceiling} {
            error "a lower bound is not below its upper bound"
        }
    }
    set logs [Clamp $logs $floors $ceilings]
    set delta [expr {log(1.01)}]

    set residuals [Residuals $command [Exponentials $logs] -1]
    set count [llength $residuals]
    set cost [SumOfSquares $residuals]
    set damping 1e-3
    set used 0
    while {$used < $iterations} {
        incr used

        # Jacobian by forward differences
        set columns {}
        for {set index 0} {$index < $size} {incr index} {
            set moved $logs
            lset moved $index [expr {[lindex $logs $index] + $delta}]
            set shifted [Residuals $command [Exponentials $moved] $count]
            set column {}
            foreach after $shifted before $residuals {
                lappend column [expr {($after - $before) / $delta}]
            }
            lappend columns $column
        }

        # normal equations
        set normal {}
        set gradient {}
        for {set row 0} {$row < $size} {incr row} {
            set line {}
            for {set column 0} {$column < $size} {incr column} {
                set sum 0.0
                foreach a [lindex $columns $row] b [lindex $columns $column] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend line $sum
            }
            lappend normal $line
            set sum 0.0
            foreach a [lindex $columns $row] r $residuals {
                set sum [expr {$sum - $a * $r}]
            }
            lappend gradient $sum
        }

        # raise the damping until a step lowers the cost
        set improved 0
        while {$damping < 1e8} {
            set damped $normal
            for {set index 0} {$index < $size} {incr index} {
                set diagonal [lindex $normal $index $index]
                lset damped $index $index [expr {$diagonal * (1 + $damping) + 1e-12}]
            }
            set step [solve $damped $gradient]
            set trial {}
            foreach value $logs change $step {
                # limit a step to a factor of 3 in any parameter
                lappend trial [expr {$value + max(-1.1, min(1.1, $change))}]
            }
            set trial [Clamp $trial $floors $ceilings]
            set trialResiduals [Residuals $command [Exponentials $trial] $count]
            set trialCost [SumOfSquares $trialResiduals]
            if {$trialCost < $cost} {
                set improved 1
                break
            }
            set damping [expr {$damping * 10}]
        }
        if {!$improved} {
            break
        }
        set gain [expr {($cost - $trialCost) / max($cost, 1e-300)}]
        set logs $trial
        set residuals $trialResiduals
        set cost $trialCost
        set damping [expr {max($damping / 10, 1e-7)}]
        if {$gain < $tolerance} {
            break
        }
    }
    dict create parameters [Exponentials $logs] cost $cost iterations $used
}

# Logarithms of bounds, or a fill where none are given
proc sintrim::fit::Bounds {values size fill what} {
    if {[llength $values] == 0} {
        return [lrepeat $size $fill]
    }
    if {[llength $values] != $size} {
        error "$what bounds have [llength $values] values for $size parameters"
    }
    lmap value [Numbers $values "$what bound"] {
        if {$value <= 0} {
            error "$what bounds must be positive, got $value"
        }
        expr {log($value)}
    }
}

proc sintrim::fit::Clamp {logs floors ceilings} {
    lmap value $logs floor $floors ceiling $ceilings {
        expr {min(max($value, $floor), $ceiling)}
    }
}

proc sintrim::fit::Exponentials {logs} {
    set values {}
    foreach value $logs {
        lappend values [expr {exp($value)}]
    }
    return $values
}

# Least squares with coefficients of at least zero, for a few columns
# Every subset of the columns is solved without the bound, and the best
# solution whose coefficients are all positive wins. Columns and the target
# are lists of equal length.
proc sintrim::fit::nonnegative_least_squares {columns target} {
    set size [llength $columns]
    if {$size == 0 || $size > 6} {
        error "nonnegative_least_squares takes 1 to 6 columns, got $size"
    }
    set target [Numbers $target target]
    foreach column $columns {
        if {[llength $column] != [llength $target]} {
            error "columns and target differ in length"
        }
        Numbers $column column
    }
    set best [lrepeat $size 0.0]
    set bestCost [SumOfSquares $target]
    for {set mask 1} {$mask < (1 << $size)} {incr mask} {
        set chosen {}
        for {set index 0} {$index < $size} {incr index} {
            if {$mask & (1 << $index)} {
                lappend chosen $index
            }
        }
        set normal {}
        set right {}
        foreach row $chosen {
            set line {}
            foreach column $chosen {
                set sum 0.0
                foreach a [lindex $columns $row] b [lindex $columns $column] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend line $sum
            }
            lappend normal $line
            set sum 0.0
            foreach a [lindex $columns $row] y $target {
                set sum [expr {$sum + $a * $y}]
            }
            lappend right $sum
        }
        if {[catch {solve $normal $right} partial]} {
            continue
        }
        set positive 1
        foreach value $partial {
            if {$value <= 0} {
                set positive 0
            }
        }
        if {!$positive} {
            continue
        }
        set coefficients [lrepeat $size 0.0]
        foreach index $chosen value $partial {
            lset coefficients $index $value
        }
        set residual {}
        for {set point 0} {$point < [llength $target]} {incr point} {
            set sum [lindex $target $point]
            foreach column $columns value $coefficients {
                set sum [expr {$sum - $value * [lindex $column $point]}]
            }
            lappend residual $sum
        }
        set cost [SumOfSquares $residual]
        if {$cost < $bestCost} {
            set bestCost $cost
            set best $coefficients
        }
    }
    return $best
}

# Least-squares straight line through points; returns slope and intercept
proc sintrim::fit::line {xs ys} {
    set xs [Numbers $xs x]
    set ys [Numbers $ys y]
    if {[llength $xs] != [llength $ys]} {
        error "x and y differ in length"
    }
    set count [llength $xs]
    if {$count < 2} {
        error "a line needs at least 2 points"
    }
    set meanX 0.0
    set meanY 0.0
    foreach x $xs y $ys {
        set meanX [expr {$meanX + $x / $count}]
        set meanY [expr {$meanY + $y / $count}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx == 0.0} {
        error "a line needs two different x values"
    }
    set slope [expr {$sxy / $sxx}]
    list $slope [expr {$meanY - $slope * $meanX}]
}

# ToT linearity: the worst distance of ToT from its least-squares line over
# the charges, in percent of the line's value at that charge
proc sintrim::fit::linearity_pct {charges tots} {
    lassign [line $charges $tots] slope intercept
    set worst 0.0
    foreach charge $charges tot $tots {
        set expected [expr {$slope * $charge + $intercept}]
        if {$expected <= 0} {
            error "the line through the ToT values is not positive at $charge"
        }
        set worst [expr {max($worst, abs($tot - $expected) / $expected * 100)}]
    }
    return $worst
}

# Worst relative error of model values against reference values, in percent
proc sintrim::fit::worst_error_pct {model reference} {
    set model [Numbers $model model]
    set reference [Numbers $reference reference]
    if {[llength $model] != [llength $reference] || [llength $model] == 0} {
        error "model and reference must be lists of the same, nonzero, length"
    }
    set worst 0.0
    foreach value $model expected $reference {
        if {$expected <= 0} {
            error "reference values must be positive, got $expected"
        }
        set worst [expr {max($worst, abs($value - $expected) / $expected * 100)}]
    }
    return $worst
}

# Values of a trace at given times, by linear interpolation
proc sintrim::fit::resample {xs ys times} {
    set xs [Numbers $xs x]
    set ys [Numbers $ys y]
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "a trace needs x and y of equal length, at least 2"
    }
    set result {}
    set index 1
    set last [expr {[llength $xs] - 1}]
    # allow for rounding at the ends
    set slack [expr {1e-9 * ([lindex $xs end] - [lindex $xs 0])}]
    foreach time [Numbers $times time] {
        if {$time < [lindex $xs 0] - $slack || $time > [lindex $xs end] + $slack} {
            error "$time lies outside the trace from [lindex $xs 0] to [lindex $xs end]"
        }
        set time [expr {min(max($time, [lindex $xs 0]), [lindex $xs end])}]
        if {$index > 1 && [lindex $xs $index-1] > $time} {
            set index 1
        }
        while {$index < $last && [lindex $xs $index] < $time} {
            incr index
        }
        set x0 [lindex $xs $index-1]
        set x1 [lindex $xs $index]
        set y0 [lindex $ys $index-1]
        set y1 [lindex $ys $index]
        if {$x1 == $x0} {
            lappend result $y1
        } else {
            lappend result [expr {$y0 + ($y1 - $y0) * ($time - $x0) / ($x1 - $x0)}]
        }
    }
    return $result
}
