# Parts of the dispersion after trim

package require Tcl 8.6

namespace eval sintrim::dispersion {
    namespace export read_values part_sigmas quadrature report
    variable parts {quantisation pulsed gain}
    variable defaultCorners {tt ss_cold ff_hot}
    variable budget 47.0
}

# Rows of a run's spec/values.csv, each a dict of row, where and value
proc sintrim::dispersion::read_values {path} {
    if {![file isfile $path]} {
        error "values not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    set header [CsvFields [lindex $lines 0]]
    foreach column {row where value} {
        set index($column) [lsearch -exact $header $column]
        if {$index($column) < 0} {
            error "$path: the header has no column \"$column\": [lindex $lines 0]"
        }
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [CsvFields $line]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number has [llength $fields] fields, not [llength $header]: $line"
        }
        lappend rows [dict create row [lindex $fields $index(row)] \
            where [lindex $fields $index(where)] value [lindex $fields $index(value)]]
    }
    return $rows
}

# Fields of one CSV line; a quoted field may hold commas and doubled quotes
proc sintrim::dispersion::CsvFields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $line $index]
        if {$quoted} {
            if {$character ne "\""} {
                append field $character
            } elseif {[string index $line [expr {$index + 1}]] eq "\""} {
                append field \"
                incr index
            } else {
                set quoted 0
            }
        } elseif {$character eq "\""} {
            set quoted 1
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $character
        }
    }
    if {$quoted} {
        error "unclosed quote in: $line"
    }
    lappend fields $field
    return $fields
}

# Sigma of each part at each corner, as corner -> part -> sigma in e-
proc sintrim::dispersion::part_sigmas {rows {corners {}}} {
    variable parts
    if {$corners eq ""} {
        set corners $::sintrim::dispersion::defaultCorners
    }
    set sigmas [dict create]
    foreach row $rows {
        if {![regexp {^dispersion_part_(.+)$} [dict get $row row] -> part] || $part ni $parts} {
            continue
        }
        set where [dict get $row where]
        if {![regexp {^(\S+), sigma of ([0-9]+) samples$} $where -> corner samples]} {
            error "row [dict get $row row]: \"$where\" names no corner and sample count"
        }
        set value [dict get $row value]
        if {![string is double -strict $value] || $value < 0} {
            error "row [dict get $row row] at $corner: \"$value\" is not a sigma"
        }
        if {[dict exists $sigmas $corner $part]} {
            error "row [dict get $row row] appears twice at $corner"
        }
        dict set sigmas $corner $part $value
    }
    foreach corner $corners {
        foreach part $parts {
            if {![dict exists $sigmas $corner $part]} {
                error "no dispersion_part_$part at $corner"
            }
        }
    }
    return $sigmas
}

proc sintrim::dispersion::quadrature {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum)}
}

# Lines that give each corner's parts, their sum in quadrature and the budget
proc sintrim::dispersion::report {sigmas {corners {}}} {
    variable parts
    variable budget
    if {$corners eq ""} {
        set corners $::sintrim::dispersion::defaultCorners
    }
    set lines {}
    foreach corner $corners {
        set values {}
        set words {}
        foreach part $parts {
            set value [dict get $sigmas $corner $part]
            lappend values $value
            lappend words [format "%s %.1f" $part $value]
        }
        set sum [quadrature $values]
        set verdict [expr {$sum <= $budget ? "within" : "over"}]
        lappend lines [format "%s: %s e- rms, sum in quadrature %.1f e-, %s the %g e- budget" \
            $corner [join $words ", "] $sum $verdict $budget]
    }
    return $lines
}

# Arguments: the values file (a whole sign-off run's by default), then the
# corners, all three by default
proc sintrim::dispersion::main {arguments} {
    set path [lindex $arguments 0]
    if {$path eq ""} {
        set path build/signoff/sintrim/spec/values.csv
    }
    set corners [lrange $arguments 1 end]
    puts "dispersion parts from $path"
    set sigmas [part_sigmas [read_values $path] $corners]
    foreach line [report $sigmas $corners] {
        puts $line
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sintrim::dispersion::main $argv} message]} {
        puts stderr "dispersion_parts: $message"
        exit 1
    }
}
