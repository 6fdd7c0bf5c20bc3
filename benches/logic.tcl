# Trim controller logic bench

package require Tcl 8.6
set root [pwd]
source [file join $root scripts logic_figures.tcl]
namespace import sintrim::logic::*

proc Need {name} {
    global env
    if {![info exists env($name)]} {
        error "$name is not set; run this bench through signoff"
    }
    return $env($name)
}

proc Main {} {
    global root
    set folder [Need SIGNOFF_DIR]
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }

    # compile the channel model and the testbench ahead of the RTL, whose
    # timescale they set
    puts "compiling with [lindex [split [exec iverilog -V 2>@1] \n] 0]"
    set sources [list \
        [file join $root benches sintrim_pixel_model.sv] \
        [file join $root benches sintrim_trim_sar_tb.sv] \
        [file join $root rtl sintrim_trim_sar.sv]]
    set image [file join $folder logic.vvp]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }

    # run it and pass its lines on as they come
    puts "running the testbench"
    set started [clock milliseconds]
    set pipe [open |[list vvp -n $image 2>@1] r]
    set output ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        append output $line \n
    }
    if {[catch {close $pipe} message]} {
        error "vvp failed: $message"
    }
    puts [format "testbench took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

    read_figures $output {failures reset_unknowns}
}

if {[catch Main message]} {
    puts stderr "logic: $message"
    exit 1
}
