# Bench figure tests

package require Tcl 8.6
package require tcltest
namespace import tcltest::*
if {[info exists ::argv]} {
    configure -verbose {pass skip body error} {*}$::argv
}

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts figures.tcl]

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

# Write synthetic runs into a scratch folder

set scratch [file join [temporaryDirectory] figures_[pid]]
file mkdir $scratch

proc Write {name header rows} {
    set channel [open [file join $::scratch $name] w]
    puts $channel $header
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

# An OUT pulse at vdd 1.8 from rise to fall, sampled every 5 ns over 3 us
proc Pulse {rise fall {end 3e-6}} {
    set rows {}
    for {set i 0} {$i * 5e-9 <= $end} {incr i} {
        set t [expr {$i * 5e-9}]
        set out [expr {$t >= $rise && $t < $fall ? 1.8 : 0.0}]
        lappend rows [list $t $out]
    }
    return $rows
}

# A channel run: clock at 40 MHz from 3 ns, Q samples OUT at each rising edge
proc ChannelRun {name rise fall {hit 1} {extra 0}} {
    set rows {}
    set q 0.0
    for {set i 0} {$i * 1e-9 <= 2.2e-6} {incr i} {
        set t [expr {$i * 1e-9}]
        set out [expr {$rise ne "" && $t >= $rise && $t < $fall ? 1.8 : 0.0}]
        set phase [expr {fmod($t - 3e-9, 25e-9)}]
        set clk [expr {$t >= 3e-9 && $phase < 12.5e-9 ? 1.8 : 0.0}]
        if {$t >= 3e-9 && $phase < 1e-9} {
            set q $out
            if {$extra > 0 && $out == 0.0 && $t > $fall && $t < $fall + 25e-9 * $extra} {
                set q 1.8
            }
        }
        set latch [expr {$hit && $rise ne "" && $t >= $rise ? 1.8 : 0.0}]
        lappend rows [list $t $out $clk $q $latch]
    }
    Write $name "time v(out) v(clk) v(qtot) v(hit)" $rows
}

# Time over threshold

test tot-1.1 {width of a known OUT pulse} -setup {
    set rows {}
    foreach row [Pulse 150e-9 950e-9] {
        lassign $row t out
        set pre [expr {0.5 + 0.1 * exp(-1.0 * (($t - 500e-9) / 100e-9) ** 2)}]
        lappend rows [list $t $out $pre]
    }
    Write tot.txt "time v(out) v(xch.pre)" $rows
} -body {
    set figures [sintrim::figures::tot $scratch 1.8]
    list [dict get $figures tot_16k_us] [dict get $figures pre_peak_mv]
} -match near -result {{0.8 100.0} 0.01} -cleanup {
    file delete [file join $scratch tot.txt]
}

test tot-1.2 {the width is not the time to the rising edge} -setup {
    Write tot.txt "time v(out) v(xch.pre)" [lmap row [Pulse 400e-9 600e-9] {linsert $row end 0.5}]
} -body {
    dict get [sintrim::figures::tot $scratch 1.8] tot_16k_us
} -match near -result {0.2 0.01} -cleanup {
    file delete [file join $scratch tot.txt]
}

test tot-2.1 {a pulse that never ends is an error} -setup {
    Write tot.txt "time v(out) v(xch.pre)" [lmap row [Pulse 400e-9 9e-6] {linsert $row end 0.5}]
} -body {
    sintrim::figures::tot $scratch 1.8
} -returnCodes error -match glob -result {*does not fall again*} -cleanup {
    file delete [file join $scratch tot.txt]
}

test tot-2.2 {a missing run file is an error} -body {
    sintrim::figures::tot $scratch 1.8
} -returnCodes error -match glob -result {*not found*}

# Whole channel

test channel-1.1 {counts match the widths and the hits} -setup {
    ChannelRun channel_0 "" ""
    ChannelRun channel_400 "" ""
    ChannelRun channel_3000 150e-9 550e-9
    ChannelRun channel_16000 120e-9 1020e-9
} -body {
    set figures [sintrim::figures::channel $scratch 1.8]
    list [dict get $figures errors] [dict get $figures count_3000] [dict get $figures count_16000]
} -result {0 16 36}

test channel-1.2 {a register that holds three cycles too long is one error} -setup {
    ChannelRun channel_0 "" ""
    ChannelRun channel_400 "" ""
    ChannelRun channel_3000 150e-9 550e-9 1 3
    ChannelRun channel_16000 120e-9 1020e-9
} -body {
    dict get [sintrim::figures::channel $scratch 1.8] errors
} -result 1

test channel-1.3 {a hit at 400 e- counts at OUT and in the latch} -setup {
    ChannelRun channel_0 "" ""
    ChannelRun channel_400 150e-9 250e-9
    ChannelRun channel_3000 150e-9 550e-9
    ChannelRun channel_16000 120e-9 1020e-9
} -body {
    dict get [sintrim::figures::channel $scratch 1.8] errors
} -result 2

test channel-1.4 {a latch that misses a hit is one error} -setup {
    ChannelRun channel_0 "" ""
    ChannelRun channel_400 "" ""
    ChannelRun channel_3000 150e-9 550e-9 0
    ChannelRun channel_16000 120e-9 1020e-9
} -body {
    dict get [sintrim::figures::channel $scratch 1.8] errors
} -result 1

test channel-2.1 {a missing run is an error} -setup {
    file delete -force {*}[glob -nocomplain -directory $scratch channel_*]
    ChannelRun channel_0 "" ""
} -body {
    sintrim::figures::channel $scratch 1.8
} -returnCodes error -match glob -result {*not found*}

# Time walk

test walk-1.1 {walk is the difference of the rising edges, either order} -setup {
    Write walk_3000 "time v(out)" [Pulse 160e-9 500e-9 600e-9]
    Write walk_16000 "time v(out)" [Pulse 130e-9 500e-9 600e-9]
} -body {
    set one [dict get [sintrim::figures::walk $scratch 1.8] walk_ns]
    Write walk_3000 "time v(out)" [Pulse 130e-9 500e-9 600e-9]
    Write walk_16000 "time v(out)" [Pulse 170e-9 500e-9 600e-9]
    set two [dict get [sintrim::figures::walk $scratch 1.8] walk_ns]
    list $one $two
} -match near -result {{30.0 40.0} 0.01}

test walk-2.1 {no edge is an error} -setup {
    Write walk_3000 "time v(out)" [Pulse 9e-6 9e-6 600e-9]
} -body {
    sintrim::figures::walk $scratch 1.8
} -returnCodes error -match glob -result {*no rise*}

# Equivalent noise charge

test noise-1.1 {white noise over the pulsed gain} -setup {
    set rows {}
    for {set decade 3} {$decade <= 9} {incr decade} {
        foreach mantissa {1.0 3.1622776601683795} {
            set f [expr {$mantissa * 10.0 ** $decade}]
            if {$f <= 1e9} {
                lappend rows [list $f 100e-9]
            }
        }
    }
    Write noise.txt "frequency onoise_spectrum" $rows
} -body {
    dict get [sintrim::figures::noise $scratch 6.4e-6] enc_e
} -match near -result [list [expr {100e-9 * sqrt(1e9 - 1e3) / 6.4e-6}] 0.5]

test noise-2.1 {a gain of zero is an error} -body {
    sintrim::figures::noise $scratch 0.0
} -returnCodes error -match glob -result {*positive*}

# Start-up

proc StartupRun {settle hit} {
    set rows {}
    for {set i 0} {$i <= 1500} {incr i} {
        set t [expr {$i * 100e-9}]
        set pre [expr {$t < $settle ? 0.45 : 0.5}]
        set ref [expr {$t < 10e-6 ? 0.3 : 0.51}]
        set out [expr {$hit && $t >= 140.1e-6 && $t < 140.5e-6 ? 1.8 : 0.0}]
        lappend rows [list $t $pre $ref $out]
    }
    Write startup.txt "time v(xch.pre) v(xch.ref) v(out)" $rows
}

test startup-1.1 {settling is the last moment PRE is off} -setup {
    StartupRun 42e-6 1
} -body {
    dict get [sintrim::figures::startup $scratch 1.8 0.5 0.51] settle_us
} -match near -result {41.9 0.01}

test startup-1.2 {REF counts as well} -setup {
    StartupRun 5e-6 1
} -body {
    dict get [sintrim::figures::startup $scratch 1.8 0.5 0.51] settle_us
} -match near -result {10.0 0.11}

test startup-1.3 {a channel deaf after the ramp reports the whole record} -setup {
    StartupRun 42e-6 0
} -body {
    dict get [sintrim::figures::startup $scratch 1.8 0.5 0.51] settle_us
} -match near -result {150.0 0.01}

# Supply step

# Both runs rest until 2 us, then PRE and REF move by the given volts from
# 3 us to 5 us; OUT pulses high at each time listed
proc SupplyRun {direction pre ref {pulses {}}} {
    set rows {}
    for {set i 0} {$i <= 200} {incr i} {
        set t [expr {$i * 50e-9}]
        set bump [expr {$t >= 3e-6 && $t < 5e-6}]
        set out 0.0
        foreach start $pulses {
            if {$t >= $start && $t < $start + 200e-9} {
                set out 1.8
            }
        }
        lappend rows [list $t [expr {0.5 + $bump * $pre}] [expr {0.52 + $bump * $ref}] $out]
    }
    Write supply_$direction.txt "time v(xch.pre) v(xch.ref) v(out)" $rows
}

test supply-1.1 {excursions in electrons, either sign} -setup {
    SupplyRun up 0.004 -0.0016
    SupplyRun down -0.002 0.0008
} -body {
    set figures [sintrim::figures::supply $scratch 1.8 8e-6]
    list [dict get $figures pre_excursion_e] [dict get $figures ref_excursion_e] \
        [dict get $figures pre_excursion_mv] [dict get $figures false_hits]
} -match near -result {{500.0 200.0 4.0 0} 0.01}

test supply-1.2 {the larger excursion wins from either run} -setup {
    SupplyRun up 0.001 0.0005
    SupplyRun down -0.003 -0.0002
} -body {
    set one [sintrim::figures::supply $scratch 1.8 8e-6]
    SupplyRun up 0.003 0.0002
    SupplyRun down -0.001 -0.0005
    set two [sintrim::figures::supply $scratch 1.8 8e-6]
    list [dict get $one pre_excursion_e] [dict get $one ref_excursion_e] \
        [dict get $two pre_excursion_e] [dict get $two ref_excursion_e]
} -match near -result {{375.0 62.5 375.0 62.5} 0.01}

test supply-1.3 {a move before the step is not an excursion} -setup {
    set rows {}
    for {set i 0} {$i <= 200} {incr i} {
        set t [expr {$i * 50e-9}]
        set pre [expr {$t < 1e-6 ? 0.45 : 0.5}]
        lappend rows [list $t $pre 0.52 0.0]
    }
    Write supply_up.txt "time v(xch.pre) v(xch.ref) v(out)" $rows
    SupplyRun down 0.0 0.0
} -body {
    dict get [sintrim::figures::supply $scratch 1.8 8e-6] pre_excursion_e
} -match near -result {0.0 0.01}

test supply-1.4 {every OUT rising edge in both runs is a false hit} -setup {
    SupplyRun up 0.004 0.0 {2.5e-6 6e-6}
    SupplyRun down -0.004 0.0 {7e-6}
} -body {
    dict get [sintrim::figures::supply $scratch 1.8 8e-6] false_hits
} -result 3

test supply-2.1 {a missing run is an error} -setup {
    file delete -force [file join $scratch supply_down.txt]
    SupplyRun up 0.004 0.0
} -body {
    sintrim::figures::supply $scratch 1.8 8e-6
} -returnCodes error -match glob -result {*not found*}

test supply-2.2 {a garbled run is an error} -setup {
    SupplyRun up 0.004 0.0
    Write supply_down.txt "time v(xch.pre) v(xch.ref) v(out)" {{0 0.5 0.52 0} {1e-6 0.5 x 0} {2e-6 0.5 0.52 0}}
} -body {
    sintrim::figures::supply $scratch 1.8 8e-6
} -returnCodes error -match glob -result {*not a number*}

test supply-2.3 {a run without REF is an error} -setup {
    SupplyRun up 0.004 0.0
    Write supply_down.txt "time v(xch.pre) v(out)" {{0 0.5 0} {1e-6 0.5 0} {3e-6 0.5 0}}
} -body {
    sintrim::figures::supply $scratch 1.8 8e-6
} -returnCodes error -match glob -result {*v(xch.ref)*}

test supply-2.4 {a gain of zero is an error} -body {
    sintrim::figures::supply $scratch 1.8 0.0
} -returnCodes error -match glob -result {*positive*}

# Run log values

test log-1.1 {the last value printed under a name} -setup {
    Write run.log "" {{gain_uv_per_e = 6.1} {other = 2} {gain_uv_per_e = 6.4}}
} -body {
    sintrim::figures::LogValue $scratch gain_uv_per_e
} -result 6.4

test log-2.1 {a garbled value is an error} -setup {
    Write run.log "" {{gain_uv_per_e = six}}
} -body {
    sintrim::figures::LogValue $scratch gain_uv_per_e
} -returnCodes error -match glob -result {*does not give*}

file delete -force $scratch
cleanupTests
