# Bench figures from ngspice runs

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] noise_parts.tcl]

namespace eval sintrim::figures {
    namespace import ::sintrim::measure::*
    variable electron 1.602176634e-19
    variable clockPeriod 25e-9
    variable injectAt 100e-9
}

# Run folder helpers

proc sintrim::figures::LogValue {folder name} {
    set path [file join $folder run.log]
    if {![file isfile $path]} {
        error "no run.log in $folder"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set value ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> found]} {
            set value $found
        }
    }
    if {![string is double -strict $value]} {
        error "run.log does not give $name"
    }
    return $value
}

proc sintrim::figures::Trace {folder file} {
    read_wrdata [file join $folder $file]
}

# Time over threshold

proc sintrim::figures::tot {folder vdd} {
    variable injectAt
    set data [Trace $folder tot.txt]
    set time [dict get $data time]
    set width [pulse_width $time [dict get $data v(out)] [expr {$vdd / 2}] $injectAt]
    set peak [peak $time [dict get $data v(xch.pre)] $injectAt]
    set base [value_at $time [dict get $data v(xch.pre)] [expr {$injectAt - 1e-9}]]
    dict create tot_16k_us [expr {$width * 1e6}] \
        pre_peak_mv [expr {([dict get $peak y] - $base) * 1e3}]
}

# Whole channel into the flip-flops

proc sintrim::figures::ChannelRun {folder electrons vdd} {
    variable injectAt
    variable clockPeriod
    set data [Trace $folder channel_$electrons]
    set time [dict get $data time]
    set half [expr {$vdd / 2}]

    # Take OUT's width, if it fired
    set out [dict get $data v(out)]
    if {[llength [crossings $time $out $half rise]] == 0} {
        set width 0.0
    } else {
        set width [pulse_width $time $out $half $injectAt]
    }

    # Count clock cycles that the ToT register saw high, reading Q before the next edge
    set qtot [dict get $data v(qtot)]
    set count 0
    set end [lindex $time end]
    foreach edge [crossings $time [dict get $data v(clk)] $half rise] {
        set sample [expr {$edge + 0.8 * $clockPeriod}]
        if {$edge < $injectAt || $sample > $end} {
            continue
        }
        if {[value_at $time $qtot $sample] > $half} {
            incr count
        }
    }

    set hit [expr {[lindex [dict get $data v(hit)] end] > $half}]
    dict create width $width count $count hit $hit
}

proc sintrim::figures::channel {folder vdd {charges {0 400 3000 16000}} {threshold 1000}} {
    variable clockPeriod
    set errors 0
    set figures [dict create]
    foreach electrons $charges {
        set run [ChannelRun $folder $electrons $vdd]
        set expected [expr {$electrons > $threshold}]
        set fired [expr {[dict get $run width] > 0}]

        # A wrong hit, in the latch or at OUT, is one error each
        if {[dict get $run hit] != $expected} {
            incr errors
        }
        if {$fired != $expected} {
            incr errors
        }

        # A count more than one clock from OUT's width is one error
        set cycles [expr {[dict get $run width] / $clockPeriod}]
        if {abs([dict get $run count] - $cycles) > 1.0} {
            incr errors
        }
        dict set figures count_$electrons [dict get $run count]
        dict set figures width_ns_$electrons [expr {[dict get $run width] * 1e9}]
    }
    dict set figures errors $errors
    return $figures
}

# Time walk

proc sintrim::figures::walk {folder vdd} {
    variable injectAt
    set edges {}
    foreach electrons {3000 16000} {
        set data [Trace $folder walk_$electrons]
        set rise [first_crossing [dict get $data time] [dict get $data v(out)] \
            [expr {$vdd / 2}] rise $injectAt]
        lappend edges [expr {($rise - $injectAt) * 1e9}]
    }
    lassign $edges small large
    dict create walk_ns [expr {abs($small - $large)}] \
        delay_3k_ns $small delay_16k_ns $large
}

# Equivalent noise charge

proc sintrim::figures::noise {folder gainVoltsPerElectron} {
    set data [Trace $folder noise.txt]
    set rms [integrate_psd [dict get $data frequency] [dict get $data onoise_spectrum] 1e3 1e9]
    if {$gainVoltsPerElectron <= 0} {
        error "the pulsed gain must be positive, got $gainVoltsPerElectron"
    }
    dict create enc_e [expr {$rms / $gainVoltsPerElectron}] noise_uv [expr {$rms * 1e6}]
}

# Largest noise sources by device, as {label share_pct} pairs, from the run's
# per-source totals and its netlist; the kit's own files are not read
proc sintrim::figures::noise_contributors {folder kitRoots {count 5}} {
    set totals [sintrim::noise::read_totals [file join $folder noise_devices.txt]]
    set netlist [sintrim::noise::read_netlist [file join $folder run.sp] $kitRoots]
    set rows [sintrim::noise::contributors $totals $netlist]
    if {[llength $rows] < $count} {
        error "only [llength $rows] noise sources, fewer than $count"
    }
    lrange $rows 0 [expr {$count - 1}]
}

# Loop gain and phase margin

proc sintrim::figures::stability {folder} {
    set voltageRun [read_wrdata [file join $folder stability_v.txt] -complex {v(probe) i(vprobe)}]
    set currentRun [read_wrdata [file join $folder stability_i.txt] -complex {v(probe) i(vprobe)}]
    set frequency [dict get $voltageRun frequency]
    set loop [tian_loop_gain [dict get $voltageRun v(probe)] [dict get $voltageRun i(vprobe)] \
        [dict get $currentRun v(probe)] [dict get $currentRun i(vprobe)]]
    set margin [phase_margin $frequency $loop]
    lassign [lindex $loop 0] re im
    dict create pm_deg [dict get $margin pm_deg] \
        crossing_mhz [expr {[dict get $margin f_cross_hz] / 1e6}] \
        loop_gain_1khz_db [expr {20 * log10(hypot($re, $im))}]
}

# Start-up

# Settling counts from the start of the ramp to the last moment before the
# injection at which PRE or REF is more than 1 mV from its DC value, or OUT is
# high. A channel whose OUT does not rise on the 3000 e- injection afterwards
# has not started within the record, so the record's length is reported.
proc sintrim::figures::startup {folder vdd preDc refDc {injectAt 140e-6} {tolerance 1e-3}} {
    set data [Trace $folder startup.txt]
    set time [dict get $data time]
    set half [expr {$vdd / 2}]
    set last 0.0
    foreach t $time pre [dict get $data v(xch.pre)] ref [dict get $data v(xch.ref)] \
            out [dict get $data v(out)] {
        if {$t >= $injectAt} {
            break
        }
        if {abs($pre - $preDc) > $tolerance || abs($ref - $refDc) > $tolerance || $out > $half} {
            set last $t
        }
    }
    set rises [crossings $time [dict get $data v(out)] $half rise]
    set hit [expr {[llength $rises] > 0 && [lindex $rises end] > $injectAt}]
    set settle [expr {$hit ? $last : [lindex $time end]}]
    dict create settle_us [expr {$settle * 1e6}] hit_after_ramp $hit
}

# Supply step

# Each run steps VDDA at stepAt from rest. An excursion is the largest
# distance from the level just before the step, over the rest of the record,
# taken over both runs. Every OUT rising edge in either run is a false hit.
proc sintrim::figures::supply {folder vdd gainVoltsPerElectron {stepAt 2e-6}} {
    if {$gainVoltsPerElectron <= 0} {
        error "the pulsed gain must be positive, got $gainVoltsPerElectron"
    }
    set half [expr {$vdd / 2}]
    set falseHits 0
    set largest [dict create v(xch.pre) 0.0 v(xch.ref) 0.0]
    foreach direction {up down} {
        set data [Trace $folder supply_$direction.txt]
        set time [dict get $data time]

        # Take each node's largest distance from its rest after the step
        foreach node {v(xch.pre) v(xch.ref)} {
            set trace [dict get $data $node]
            set rest [value_at $time $trace [expr {$stepAt - 1e-9}]]
            set excursion [dict get $largest $node]
            foreach t $time y $trace {
                if {$t >= $stepAt && abs($y - $rest) > $excursion} {
                    set excursion [expr {abs($y - $rest)}]
                }
            }
            dict set largest $node $excursion
        }

        # Count OUT's rising edges
        incr falseHits [llength [crossings $time [dict get $data v(out)] $half rise]]
    }
    set pre [dict get $largest v(xch.pre)]
    set ref [dict get $largest v(xch.ref)]
    dict create pre_excursion_e [expr {$pre / $gainVoltsPerElectron}] \
        ref_excursion_e [expr {$ref / $gainVoltsPerElectron}] \
        pre_excursion_mv [expr {$pre * 1e3}] ref_excursion_mv [expr {$ref * 1e3}] \
        false_hits $falseHits
}

# Command line

proc sintrim::figures::Print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

proc sintrim::figures::main {bench} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    puts "figures of $bench in $folder"
    switch -- $bench {
        tot {Print [tot $folder $vdd]}
        channel {Print [channel $folder $vdd]}
        walk {Print [walk $folder $vdd]}
        noise {
            Print [noise $folder [expr {[LogValue $folder gain_uv_per_e] * 1e-6}]]
            if {![info exists env(PDK_ROOT)]} {
                error "PDK_ROOT is not set"
            }
            set rank 0
            foreach row [noise_contributors $folder [list $env(PDK_ROOT)]] {
                lassign $row label share
                incr rank
                puts [format "noise contributor %d: %s %.1f %%" $rank $label $share]
                Print [dict create noise_share_${rank}_pct $share]
            }
        }
        stability {Print [stability $folder]}
        startup {Print [startup $folder $vdd [LogValue $folder pre_dc_v] [LogValue $folder ref_dc_v]]}
        supply {Print [supply $folder $vdd [expr {[LogValue $folder gain_uv_per_e] * 1e-6}]]}
        default {error "unknown bench \"$bench\""}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh figures.tcl BENCH"
        exit 2
    }
    if {[catch {sintrim::figures::main [lindex $argv 0]} message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
