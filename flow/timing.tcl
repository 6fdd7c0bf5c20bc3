# Routed trim controller timing and checks

source [file join $::env(SINTRIM_ROOT) scripts logic_figures.tcl]
namespace import sintrim::logic::*

set results $::env(SINTRIM_RESULTS)
set checks $::env(SINTRIM_CHECKS)
set corners {slow fast}

proc Figure {name value} {
    puts [format "figure %s = %.4f" $name $value]
}

proc Fail {message} {
    puts stderr "timing: $message"
    exit 1
}

# Worst register-to-register path: its start, its end and its data arrival in s
# A path end is read at once, because the next search frees it.
proc RegisterPath {corner delay {from ""} {to ""}} {
    if {$from eq ""} {
        set from [all_registers -clock_pins]
        set to [all_registers -data_pins]
    }
    set pathEnds [find_timing_paths -path_delay $delay -corner $corner \
        -from $from -to $to -group_path_count 1]
    if {[llength $pathEnds] == 0} {
        Fail "no register-to-register path at the $corner corner"
    }
    set pathEnd [lindex $pathEnds 0]
    return [list [get_property $pathEnd startpoint] [get_property $pathEnd endpoint] \
        [$pathEnd data_arrival_time]]
}

if {[catch {
    # load the final database with its extracted parasitics at both corners
    puts "timing: reading [file join $results 6_final.odb]"
    read_db [file join $results 6_final.odb]
    define_corners {*}$corners
    foreach library $::env(SINTRIM_SLOW_LIBS) {
        read_liberty -corner slow $library
    }
    foreach library $::env(SINTRIM_FAST_LIBS) {
        read_liberty -corner fast $library
    }
    read_sdc $::env(SINTRIM_SDC)
    set_propagated_clock [all_clocks]
    foreach corner $corners {
        read_spef -corner $corner [file join $results 6_final.spef]
    }

    # worst slack at each corner, with the constraints' derate
    set setup [dict create]
    set hold [dict create]
    foreach corner $corners {
        dict set setup $corner [worst_slack -max -corner $corner]
        dict set hold $corner [worst_slack -min -corner $corner]
        puts [format "timing: %s corner, setup slack %.3f ns, hold slack %.3f ns" \
            $corner [dict get $setup $corner] [dict get $hold $corner]]
    }

    # read the derate back from the worst register paths with and without it
    lassign [RegisterPath slow max] lateStart lateEnd lateDerated
    lassign [RegisterPath fast min] earlyStart earlyEnd earlyDerated
    unset_timing_derate
    set latePlain [lindex [RegisterPath slow max $lateStart $lateEnd] 2]
    set earlyPlain [lindex [RegisterPath fast min $earlyStart $earlyEnd] 2]
    set derate [derate_percent $lateDerated $latePlain $earlyDerated $earlyPlain]
    puts [format "timing: late arrival %.4f ns for %.4f ns without the derate, early %.4f ns for %.4f ns" \
        [expr {$lateDerated * 1e9}] [expr {$latePlain * 1e9}] \
        [expr {$earlyDerated * 1e9}] [expr {$earlyPlain * 1e9}]]

    # check the routed database itself
    set drcReport [file join $checks final_drc.rpt]
    drt::check_drc -output_file $drcReport
    set drc [drc_violations $drcReport]
    set antennas [check_antennas -report_file [file join $checks final_antennas.rpt]]
    if {![string is integer -strict $antennas]} {
        Fail "check_antennas gave no count: $antennas"
    }
    set unrouted 0
    set nets 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getSigType] ni {SIGNAL CLOCK}} {
            continue
        }
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
            continue
        }
        incr nets
        if {[$net getWire] eq "NULL"} {
            puts "timing: net [$net getName] is not routed"
            incr unrouted
        }
    }
    puts "timing: $drc DRC violations, $antennas antenna violations, $unrouted of $nets nets unrouted"

    Figure setup_slack_ns [worst_corner $setup]
    Figure hold_slack_ns [worst_corner $hold]
    Figure derate_pct $derate
    puts "figure violations = [expr {$drc + $antennas + $unrouted}]"
    Figure setup_slow_ns [dict get $setup slow]
    Figure setup_fast_ns [dict get $setup fast]
    Figure hold_slow_ns [dict get $hold slow]
    Figure hold_fast_ns [dict get $hold fast]
} message]} {
    Fail $message
}
