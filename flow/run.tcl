# Trim controller through the stock OpenROAD flow

package require Tcl 8.6
set root [pwd]
source [file join $root scripts logic_figures.tcl]
namespace import sintrim::logic::*

set figures {setup_slack_ns hold_slack_ns derate_pct violations}

proc Need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $env($name)
}

# Value of one of the flow's variables for this design
proc FlowVariable {make name} {
    set text [exec {*}$make print-$name 2>@1]
    foreach line [split $text \n] {
        if {[regexp "^${name}: (.*)$" $line -> value]} {
            return [string trim $value]
        }
    }
    error "the flow does not give $name"
}

proc Main {} {
    global root env figures
    set work [file join [file normalize [Need SIGNOFF_DIR]] flow]
    set flowHome [Need FLOW_HOME]
    Need PDK_ROOT
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }

    # Yosys's ABC can hang where TERM is unset and TMPDIR is long, and an
    # outer make's flags must not reach the flow's own make
    set env(TMPDIR) /tmp
    foreach name {MAKEFLAGS MAKELEVEL MFLAGS} {
        unset -nocomplain env($name)
    }

    file delete -force $work
    file mkdir $work
    cd $work
    set make [list make -f [file join $flowHome Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]

    # run the flow, showing each stage as it starts
    puts "flow: $flowHome, platform [FlowVariable $make PLATFORM], work folder $work"
    set started [clock milliseconds]
    set log [open [file join $work flow.log] w]
    set pipe [open |[concat $make [list 2>@1]] r]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
            puts "flow: stage $stage"
            flush stdout
        }
    }
    close $log
    if {[catch {close $pipe} message]} {
        error "the flow failed, see [file join $work flow.log]: $message"
    }
    puts [format "flow: routed in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

    # time and check the routed design at both corners
    set env(SINTRIM_ROOT) $root
    set env(SINTRIM_RESULTS) [FlowVariable $make RESULTS_DIR]
    set env(SINTRIM_SDC) [FlowVariable $make SDC_FILE]
    set env(SINTRIM_SLOW_LIBS) [FlowVariable $make SLOW_LIB_FILES]
    set env(SINTRIM_FAST_LIBS) [FlowVariable $make FAST_LIB_FILES]
    set env(SINTRIM_CHECKS) [file join $work checks]
    file mkdir $env(SINTRIM_CHECKS)
    set output ""
    set log [open [file join $work timing.log] w]
    set pipe [open |[list openroad -no_init -no_splash -exit [file join $root flow timing.tcl] 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^timing:} $line]} {
            puts $line
        } elseif {[regexp {^figure (\w+ = \S+)$} $line -> figure]} {
            puts $figure
            append output $figure \n
        }
        flush stdout
    }
    close $log
    if {[catch {close $pipe} message]} {
        error "the timing failed, see [file join $work timing.log]: $message"
    }
    read_figures $output $figures double

    # keep the logs and reports, not the routed design
    file delete -force [file join $work results] [file join $work objects]
}

if {[catch Main message]} {
    puts stderr "flow: $message"
    exit 1
}
