# Trim controller on one mismatch sample

package require Tcl 8.6
set root [pwd]
source [file join $root scripts trim_code.tcl]
namespace import sintrim::channel::* sintrim::trim::*

set library [file join $root build cosim sintrim_trim_sar_cosim.so]
set sources [list [file join $root rtl sintrim_trim_sar.sv] [file join $root rtl sintrim_trim_sar_cosim.sv]]

# The search starts from the operating point once the clock runs, and takes 508
# clocks (12.7 us). Its first injection comes 0.8 us after its start.
set searchStart 0.3e-6
set searchStop 13.4e-6

# PRE at rest moves by millivolts between mismatch draws, so a larger difference
# between the two decks of one sample means that they drew apart
set restTolerance 50e-6

proc Main {} {
    global root library sources searchStart searchStop restTolerance
    set folder [need SIGNOFF_DIR]
    set headerPath [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]

    # refuse a missing or stale controller library
    if {![file isfile $library]} {
        error "the trim controller's library $library is missing; build it with make cosim"
    }
    foreach source $sources {
        if {[file mtime $source] > [file mtime $library]} {
            error "$library is older than $source; rebuild it with make cosim"
        }
    }

    # take the chip-wide settings and this sample's DC code as the trim bench does
    write_decks $folder $headerPath $netlist $root
    set settings [chip_settings $folder]
    progress "sample at the chip-wide settings"
    set session [sintrim::session::start [file join $folder sample.sp] [file join $folder sample.log]]
    set sample [sample_code session $settings]
    set dcCode [dict get $sample code]
    set cinj [dict get $sample cinj]

    # run the controller on the same sample in a process of its own
    progress "trim controller on the channel"
    write_deck [file join $folder sar.sp] "sintrim trim controller, this sample" \
        $headerPath $netlist $root sar_env.spice \
        [controller_lines $library $cinj $searchStart]
    set controller [sintrim::session::start [file join $folder sar.sp] [file join $folder sar.log]]
    set_itrim controller [dict get $settings itrim]
    set_vth controller [dict get $settings vth]

    # search once, then check that both decks hold the same mismatch draw
    # trtol stays at the 1 that ngspice sets for a circuit with XSPICE devices.
    # The usual 7 halved the run's time, but the hit latch then lost its state at
    # OUT's falling edge at ss_cold (note "Hit latch lost to integration ringing").
    sintrim::session::run controller "save v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(xch.pre)"
    set search [controller_code controller [dict get $settings dvdd] $searchStop]
    set pre [sintrim::session::measure controller tran pre_at_rest "find v(xch.pre) at=0"]
    sintrim::session::stop controller
    if {abs($pre - [dict get $sample pre]) > $restTolerance} {
        error [format "PRE rests at %.6f V under the controller and at %.6f V in the trim deck" \
            $pre [dict get $sample pre]]
    }
    set sarCode [dict get $search code]
    progress [format "controller's code %d, done at %.2f us; DC code %d" \
        $sarCode [expr {[dict get $search done_at] * 1e6}] $dcCode]

    # bisect the pulsed threshold at both codes
    set atDcCode [pulsed_threshold session $settings $sample $dcCode]
    if {$sarCode == $dcCode} {
        set atSarCode $atDcCode
    } else {
        set atSarCode [pulsed_threshold session $settings $sample $sarCode]
    }
    sintrim::session::stop session

    figure code_error_lsb [expr {abs($sarCode - $dcCode)}]
    figure sar_code $sarCode
    figure dc_code $dcCode
    figure thr_sar_code_e $atSarCode
    figure thr_dc_code_e $atDcCode
    figure dc_threshold_e [lindex [dict get $sample dc_thresholds] $dcCode]
    figure cinj_ff [expr {$cinj * 1e15}]
    figure search_us [expr {([dict get $search done_at] - $searchStart) * 1e6}]
    figure cpu_s [cpu_seconds]
}

if {[catch Main message]} {
    puts stderr "sar: $message"
    exit 1
}
