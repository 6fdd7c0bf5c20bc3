# Channel run helper tests

package require Tcl 8.6
package require tcltest
namespace import tcltest::*
if {[info exists ::argv]} {
    configure -verbose {pass skip body error} {*}$::argv
}

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts channel_runs.tcl]
namespace import sintrim::channel::*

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

# Injection step

test step-1.1 {electrons step INJ down by Q over Cinj} -body {
    step_volts 1000 10e-15
} -match near -result {{0.883978} 1e-6}

test step-1.2 {holes step it up} -body {
    step_volts -1000 10e-15
} -match near -result {{0.916022} 1e-6}

test step-2.1 {no capacitor is an error} -body {
    step_volts 1000 0
} -returnCodes error -match glob -result {*positive*}

# Hit decision

test fired-1.1 {electrons fire when OUT goes high} -body {
    list [fired 500 1.7 0.0 0.9] [fired 500 0.2 0.0 0.9]
} -result {1 0}

test fired-1.2 {holes fire only while OUT stays high} -body {
    list [fired -300 1.8 1.7 0.9] [fired -300 1.8 0.1 0.9]
} -result {1 0}

test fired-2.1 {a garbled level is an error} -body {
    fired 500 high 0.0 0.9
} -returnCodes error -match glob -result {*numbers*}

# Thresholds from the DAC's drops

test predicted-1.1 {higher codes lower the threshold by their extra drop} -body {
    predicted_thresholds 925 1 {0.0 0.96e-3 1.92e-3} 6.4e-6
} -match near -result {{1075 925 775} 1e-6}

test predicted-1.2 {uneven steps stay uneven} -body {
    predicted_thresholds 900 0 {0.0 1.28e-3 1.92e-3} 6.4e-6
} -match near -result {{900 700 600} 1e-6}

test predicted-2.1 {a reference code without a drop is an error} -body {
    predicted_thresholds 900 3 {0.0 1e-3} 6.4e-6
} -returnCodes error -match glob -result {*no drop*}

test step_electrons-1.1 {mean step over the whole range} -body {
    step_electrons {0.0 0.5e-3 1.2e-3 1.44e-3} 3.2e-6
} -match near -result {150.0 1e-9}

test step_electrons-2.1 {one code has no step} -body {
    step_electrons {0.0} 3.2e-6
} -returnCodes error -match glob -result {*two codes*}

# Mismatch-free header

test nominal-1.1 {the mismatch switch goes to 0 and nothing else changes} -body {
    nominal_header ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=7"
} -result ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=7"

test nominal-1.2 {a header already without mismatch is kept} -body {
    nominal_header ".param MC_MM_SWITCH=0\n.temp 27"
} -result ".param MC_MM_SWITCH=0\n.temp 27"

# Injection MIM from the netlist

test mim-1.1 {the MIM between IN and INJ, either plate first, other MIMs skipped} -body {
    injection_mim ".subckt other IN INJ\nXC IN INJ sky130_fd_pr__cap_mim_m3_1 w=9 l=9\n.ends\n.subckt sintrim_preamp IN AMPIN INJ OUT\nXCF IN OUT sky130_fd_pr__cap_mim_m3_1 w=3 l=3\nX7 INJ IN sky130_fd_pr__cap_mim_m3_1 w=2.1 l=1.05\n.ends"
} -match near -result {{2.1 1.05} 1e-9}

test mim-1.2 {sizes in the extractor's scale and continued lines} -body {
    injection_mim ".subckt sintrim_preamp IN INJ\nX0 IN INJ sky130_fd_pr__cap_mim_m3_1\n+ l=2100000u w=4200000u\n.ends"
} -match near -result {{4.2 2.1} 1e-9}

test mim-2.1 {no MIM between IN and INJ is an error} -body {
    injection_mim ".subckt sintrim_preamp IN INJ OUT\nXCF IN OUT sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n.ends"
} -returnCodes error -match glob -result {*found 0*}

test mim-2.2 {two of them is an error} -body {
    injection_mim ".subckt sintrim_preamp IN INJ\nXA IN INJ sky130_fd_pr__cap_mim_m3_1 w=1 l=1\nXB IN INJ sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends"
} -returnCodes error -match glob -result {*found 2*}

test mim-2.3 {a garbled size is an error} -body {
    injection_mim ".subckt sintrim_preamp IN INJ\nXA IN INJ sky130_fd_pr__cap_mim_m3_1 w=two l=1\n.ends"
} -returnCodes error -match glob -result {*unreadable size*}

# Injection capacitance

# Deck of the known injection network with the channel bench's holds, less the
# lines that match one pattern
proc NetworkDeck {parameters {without {}}} {
    global here
    set root [file dirname $here]
    set channel [open [file join $root benches channel_env.spice] r]
    set environment [read $channel]
    close $channel
    set holds [regexp -all -inline -line {^[CV]HOLD\S+ .*$} $environment]
    if {[llength $holds] != 4} {
        error "channel_env.spice holds [llength $holds] hold elements, not 4"
    }
    set path [file join [temporaryDirectory] injection_network_[pid].cir]
    set channel [open $path w]
    puts $channel "known injection network"
    puts $channel ".include \"[file join $root tests cases injection_network.spice]\""
    puts $channel ".param $parameters"
    foreach line $holds {
        if {$without eq "" || ![string match $without $line]} {
            puts $channel $line
        }
    }
    puts $channel ".end"
    close $channel
    return $path
}

proc NetworkCapacitance {parameters {without {}}} {
    set path [NetworkDeck $parameters $without]
    puts "injection network with $parameters"
    set session [sintrim::session::start $path]
    set status [catch {injection_capacitance session} result]
    sintrim::session::stop session
    file delete $path
    if {$status} {
        error $result
    }
    expr {$result * 1e15}
}

test injection-1.1 {the MIM and the wiring beside it count, the coupling to PRE does not} -body {
    NetworkCapacitance "cmain=10f cwire=0.8f"
} -match near -result {10.8 0.02}

test injection-1.2 {a MIM twice as large reads twice as large} -body {
    NetworkCapacitance "cmain=20f cwire=0.8f"
} -match near -result {20.8 0.02}

test injection-2.1 {no hold source on IN is an error} -body {
    NetworkCapacitance "cmain=10f cwire=0.8f" "VHOLDIN *"
} -returnCodes error -match glob -result {*vholdin*}

test injection-2.2 {INJ coupled to PRE alone is an error} -body {
    NetworkCapacitance "cmain=1e-21 cwire=1e-21"
} -returnCodes error -match glob -result {*no capacitance*}

# DC thresholds from the trip at one code

test dc-1.1 {the threshold falls by each code's extra drop} -body {
    dc_thresholds 0.520 0.512 1 {0.0 0.8e-3 2.4e-3} 8e-6
} -match near -result {{1100 1000 800} 1e-6}

test dc-1.2 {a trip above VTH gives a negative threshold} -body {
    dc_thresholds 0.510 0.512 0 {0.0 0.8e-3} 8e-6
} -match near -result {{-250 -350} 1e-6}

test dc-2.1 {a trip code without a drop is an error} -body {
    dc_thresholds 0.52 0.51 2 {0.0 1e-3} 8e-6
} -returnCodes error -match glob -result {*no drop*}

test dc-2.2 {a gain of zero is an error} -body {
    dc_thresholds 0.52 0.51 0 {0.0 1e-3} 0
} -returnCodes error -match glob -result {*positive*}

# CPU time

test cpu-1.1 {user, system and children's ticks add up} -setup {
    set path [file join [temporaryDirectory] stat_[pid]]
    set channel [open $path w]
    puts $channel "4242 (tcl sh) S 1 2 3 0 -1 4194304 10 20 0 0 150 50 700 100 20 0 1 0"
    close $channel
} -body {
    cpu_seconds $path
} -cleanup {
    file delete $path
} -match near -result {10.0 1e-9}

test cpu-1.2 {this process reads a time} -body {
    expr {[cpu_seconds] >= 0}
} -result 1

test cpu-2.1 {a garbled file is an error} -setup {
    set path [file join [temporaryDirectory] stat_[pid]]
    set channel [open $path w]
    puts $channel "4242 (tclsh) S 1 2"
    close $channel
} -body {
    cpu_seconds $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*unreadable*}

test cpu-2.2 {a missing file is an error} -body {
    cpu_seconds /nonexistent/stat
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
