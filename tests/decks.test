# Deck figure tests: the benches' own measure lines on known waveforms

package require Tcl 8.6
package require tcltest
namespace import tcltest::*
if {[info exists ::argv]} {
    configure -verbose {pass skip body error} {*}$::argv
}

set here [file dirname [file normalize [info script]]]
set benches [file join [file dirname $here] benches]

set scratch [file join [temporaryDirectory] decks_[pid]]
file mkdir $scratch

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

# Lines of a bench file from the first that starts with one text to the first,
# after it, that starts with another
proc Lines {file first last} {
    set channel [open [file join $::benches $file] r]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [string first $first $line] == 0} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[string first $last $line] == 0} {
                return $lines
            }
        }
    }
    error "$file has no lines from \"$first\" to \"$last\""
}

# Run a deck in the scratch folder and return what it printed as "name = value"
proc Run {title lines} {
    set path [file join $::scratch deck.sp]
    set channel [open $path w]
    puts $channel $title
    puts $channel [join $lines \n]
    puts $channel ".end"
    close $channel
    puts "ngspice on: $title"
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    if {$status} {
        error "ngspice failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set pwd [pwd]
cd $scratch

# Injection capacitance

# The bench's holds and its AC run on a network of known capacitances, less the
# hold lines that match one pattern
proc InjectionRun {parameters {without {}}} {
    set holds {}
    foreach line [Lines channel_env.spice "CHOLDIN" "VHOLDPRE"] {
        if {$without eq "" || ![string match $without $line]} {
            lappend holds $line
        }
    }
    set network [file join [file dirname $::here] tests cases injection_network.spice]
    set lines [concat [list ".include \"$network\"" ".param $parameters"] $holds \
        [Lines injection_capacitance.spice ".control" ".endc"]]
    Run "injection capacitance of a known network" $lines
}

test cinj-1.1 {the MIM and the wiring beside it count, the coupling to PRE does not} -body {
    dict get [InjectionRun "cmain=10f cwire=0.8f"] cinj_ff
} -match near -result {10.8 0.02}

test cinj-1.2 {a MIM twice as large reads twice as large} -body {
    dict get [InjectionRun "cmain=20f cwire=0.8f"] cinj_ff
} -match near -result {20.8 0.02}

test cinj-2.1 {without the hold source on IN the deck gives no Cinj} -body {
    dict exists [InjectionRun "cmain=10f cwire=0.8f" "VHOLDIN *"] cinj_ff
} -result 0

# Peaking time in the threshold setting

# PRE as a sum of humps A*(t/tau)*exp(1-t/tau) from the edge at 100 ns, each
# {amplitude tau delay}; each hump peaks tau after its own start
proc PeakRun {humps} {
    set terms {}
    foreach hump $humps {
        lassign $hump amplitude tau delay
        set start [expr {100e-9 + $delay}]
        lappend terms "((time > $start) ? $amplitude*((time-$start)/$tau)*exp(1-(time-$start)/$tau) : 0)"
    }
    set lines [list "B1 xch.pre 0 v = 0.5 + [join $terms { + }]" "R1 xch.pre 0 1k" \
        ".options reltol=1e-6" ".control" \
        "set num_threads=1" "tran 0.5n 1.2u"]
    set lines [concat $lines [Lines set_threshold.spice "meas tran pre_base" "echo \"pre_peak_ns"] .endc]
    Run "peak of a known pulse" $lines
}

test pre_peak-1.1 {one hump peaks tau after the edge} -body {
    set figures [PeakRun {{0.0134 60e-9 0}}]
    list [dict get $figures pre_peak_ns] [dict get $figures gain_uv_per_e]
} -match near -result {{60.0 6.7} 0.5}

test pre_peak-1.2 {a slower hump peaks later} -body {
    dict get [PeakRun {{0.0134 150e-9 0}}] pre_peak_ns
} -match near -result {150.0 0.5}

test pre_peak-1.3 {the larger of two humps counts, the later one larger} -body {
    dict get [PeakRun {{0.010 30e-9 0} {0.012 30e-9 300e-9}}] pre_peak_ns
} -match near -result {330.0 0.5}

test pre_peak-1.4 {the larger of two humps counts, the earlier one larger} -body {
    dict get [PeakRun {{0.012 30e-9 0} {0.010 30e-9 300e-9}}] pre_peak_ns
} -match near -result {30.0 0.5}

# Charge on IN after a supply step

# PRE follows VDDA as linear*dV + square*dV^2 about its rest of 0.5 V, with a gain
# of 5 uV/e-: a 10 mV step moves it by 10 mV*linear + 0.1 mV*square, and no
# further on the way when the square is small
proc SupplyRun {linear square} {
    set step "(v(vdda)-1.8)"
    set lines [list "VDDA vdda 0 pwl(0 1.8 1 1.8)" \
        "B1 xch.pre 0 v = 0.5 + $linear*$step + $square*$step*$step" "R1 xch.pre 0 1k" \
        "VREF xch.ref 0 0.52" "VOUT out 0 0" ".options reltol=1e-6" \
        ".control" "set num_threads=1" "set vdd_v = 1.8" "set gain_v_per_e = 5e-6" ".endc"]
    set lines [concat $lines [Lines supply.sp ".control" ".endc"]]
    Run "supply step on a known stage" $lines
}

test in_charge-1.1 {up moves PRE 4 mV and down 2 mV} -body {
    set figures [SupplyRun 0.3 10]
    lmap name {in_charge_up_e_per_mv in_charge_down_e_per_mv in_charge_e_per_mv} {
        dict get $figures $name
    }
} -match near -result {{80.0 40.0 80.0} 0.1}

test in_charge-1.2 {down moves PRE 4 mV and up 2 mV} -body {
    set figures [SupplyRun -0.3 10]
    lmap name {in_charge_up_e_per_mv in_charge_down_e_per_mv in_charge_e_per_mv} {
        dict get $figures $name
    }
} -match near -result {{40.0 80.0 80.0} 0.1}

cd $pwd
file delete -force $scratch
cleanupTests
