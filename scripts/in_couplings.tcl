# Coupling capacitances of a net in an extracted block

package require Tcl 8.6

namespace eval sintrim::couplings {
    namespace export spice_value read_capacitors couplings
}

# SPICE number with an optional scale suffix, in farads
proc sintrim::couplings::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
            $text -> number suffix]} {
        error "not a SPICE number: \"$text\""
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Capacitors of one subcircuit, as {node node farads}
proc sintrim::couplings::read_capacitors {path cell} {
    if {![file isfile $path]} {
        error "netlist not found: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set inside 0
    set found 0
    set capacitors {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string match +* $first]} {
            error "$path line $number: continuation lines are not read"
        }
        if {![string match c* $first]} {
            continue
        }
        if {[llength $words] != 4} {
            error "$path line $number is not \"Cname node node value\": \"$line\""
        }
        lassign $words name a b value
        lappend capacitors [list $a $b [spice_value $value]]
    }
    if {!$found} {
        error "$path holds no subcircuit $cell"
    }
    if {$inside} {
        error "$path: subcircuit $cell has no .ends"
    }
    return $capacitors
}

# Capacitance from net to every other net, summed, largest first, in fF
proc sintrim::couplings::couplings {capacitors net} {
    set sums [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {$a eq $net && $b ne $net} {
            set other $b
        } elseif {$b eq $net && $a ne $net} {
            set other $a
        } else {
            continue
        }
        if {![dict exists $sums $other]} {
            dict set sums $other 0.0
        }
        dict set sums $other [expr {[dict get $sums $other] + $farads * 1e15}]
    }
    if {[dict size $sums] == 0} {
        error "no capacitor touches $net"
    }
    set pairs {}
    dict for {other femtofarads} $sums {
        lappend pairs [list $other $femtofarads]
    }
    return [lsort -real -decreasing -index 1 $pairs]
}

# Print the largest couplings of IN and AMPIN in a run's netlist
# usage: tclsh scripts/in_couplings.tcl CELLS.SPICE [CELL] [COUNT]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 3} {
        puts stderr "usage: tclsh scripts/in_couplings.tcl CELLS.SPICE \[CELL\] \[COUNT\]"
        exit 2
    }
    lassign $argv path cell count
    if {$cell eq ""} { set cell sintrim_preamp }
    if {$count eq ""} { set count 10 }
    if {[catch {
        set capacitors [sintrim::couplings::read_capacitors $path $cell]
        foreach net {IN AMPIN} {
            set pairs [sintrim::couplings::couplings $capacitors $net]
            set total 0.0
            foreach pair $pairs { set total [expr {$total + [lindex $pair 1]}] }
            puts [format "%s of %s, %.2f fF in all" $net $cell $total]
            foreach pair [lrange $pairs 0 [expr {$count - 1}]] {
                puts [format "  %-12s %7.3f fF" {*}$pair]
            }
        }
    } problem]} {
        puts stderr "in_couplings: $problem"
        exit 1
    }
}
