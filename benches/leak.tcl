# Threshold shift from sensor leakage

package require Tcl 8.6
set root [pwd]
source [file join $root scripts channel_runs.tcl]
namespace import sintrim::channel::*

set targetElectrons 1000.0
set leakage 2e-12
set code 8

proc Main {} {
    global root targetElectrons leakage code
    set folder [need SIGNOFF_DIR]
    write_deck [file join $folder leak.sp] "sintrim threshold against sensor leakage" \
        [need SIGNOFF_HEADER] [need SIGNOFF_NETLIST] $root
    set session [sintrim::session::start [file join $folder leak.sp] [file join $folder leak.log]]

    # put the threshold near 1000 e- at code 8
    puts "setting the threshold"
    set rest [rest session]
    set vdd [dict get $rest vdd]
    set cinj [dict get $rest cinj]
    set_code session $code [dict get $rest dvdd]
    set drop [lindex [drops session [dict get $rest dvdd] $code] 0]
    set trip [dc_trip session [expr {[dict get $rest pre] + $drop}] $vdd]
    set gain [gain_near_trip session $cinj $trip]
    set_vth session [expr {$trip + $targetElectrons * $gain}]

    # bisect the threshold without and with leakage, 8 steps on 300 e-
    puts "threshold without leakage"
    set dry [threshold session $cinj $vdd $targetElectrons 150 8]
    puts [format "threshold with %.3g A of leakage" $leakage]
    set_leakage session $leakage
    set wet [threshold session $cinj $vdd $dry 150 8]
    sintrim::session::stop session

    figure thr_shift_e [expr {abs($wet - $dry)}]
    figure thr_dry_e $dry
    figure thr_leaky_e $wet
    figure gain_uv_per_e [expr {$gain * 1e6}]
    figure cinj_ff [expr {$cinj * 1e15}]
}

if {[catch Main message]} {
    puts stderr "leak: $message"
    exit 1
}
