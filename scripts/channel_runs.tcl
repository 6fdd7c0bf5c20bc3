# Channel runs for the command benches

package require Tcl 8.6
namespace eval sintrim::channel {
    variable scripts [file dirname [file normalize [info script]]]
}
source [file join $sintrim::channel::scripts measure.tcl]
source [file join $sintrim::channel::scripts spice_session.tcl]

namespace eval sintrim::channel {
    namespace export write_deck nominal_header injection_mim rest injection_capacitance \
        set_code set_vth set_itrim set_leakage step_volts inject gain drops dc_trip fired fires \
        threshold predicted_thresholds dc_thresholds gain_near_trip step_electrons cpu_seconds \
        need figure
    namespace import ::sintrim::measure::*
    variable electron 1.602176634e-19
    variable injectAt 50e-9
    variable window 300e-9
    variable baseline 0.9
}

# Setting that signoff gives a command bench
proc sintrim::channel::need {name} {
    global env
    if {![info exists env($name)]} {
        error "$name is not set; run this bench through signoff"
    }
    return $env($name)
}

# Print a figure as signoff reads it
proc sintrim::channel::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Deck of the channel in a testbench, on one header and netlist, with the deck's
# own lines ahead of the testbench
proc sintrim::channel::write_deck {path title header netlist root
        {environment channel_env.spice} {lines {}}} {
    if {![file isfile $netlist]} {
        error "netlist not found: $netlist"
    }
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    foreach line $lines {
        puts $channel $line
    }
    puts $channel ".include \"[file join $root benches $environment]\""
    puts $channel ".options method=gear"
    puts $channel ".end"
    close $channel
}

# Width and length in um of the MIM between IN and INJ in the preamplifier, for
# the model's decks, whose INJ reaches IN through that MIM alone
proc sintrim::channel::injection_mim {text} {
    set inside 0
    set found {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "sintrim_preamp"}]
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [lsearch -glob $words *cap_mim_m3_1] != 3} {
            continue
        }
        if {[lsort [lrange $words 1 2]] ne {in inj}} {
            continue
        }
        set size [dict create]
        foreach word [lrange $words 4 end] {
            if {[regexp {^([wl])=(.+)$} $word -> key number]} {
                dict set size $key [Microns $number $line]
            }
        }
        if {![dict exists $size w] || ![dict exists $size l]} {
            error "injection MIM without w and l: $line"
        }
        lappend found [list [dict get $size w] [dict get $size l]]
    }
    if {[llength $found] != 1} {
        error "expected one MIM between IN and INJ in sintrim_preamp, found [llength $found]"
    }
    return [lindex $found 0]
}

# A size as the netlist writes it (2.1, 2.1u or 2100000u in um scale) in um
proc sintrim::channel::Microns {text line} {
    if {[regexp {^([-+0-9.eE]+)u$} $text -> number] && [string is double -strict $number]} {
        set value [expr {$number > 1e3 ? $number * 1e-6 : $number}]
    } elseif {[string is double -strict $text]} {
        set value $text
    } else {
        error "unreadable size \"$text\" in: $line"
    }
    if {$value <= 0} {
        error "size must be positive in: $line"
    }
    return $value
}

# The same header with mismatch switched off
proc sintrim::channel::nominal_header {text} {
    regsub -all -line {^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)1\s*$} $text {\10} text
    return $text
}

# Operating point at rest: supply, PRE and the injection capacitance
proc sintrim::channel::rest {sessionVariable {pre xch.pre}} {
    upvar 1 $sessionVariable session
    sintrim::session::run session op
    set result [dict create vdd [sintrim::session::value session v(vdda_source)] \
        dvdd [sintrim::session::value session v(dvdd_source)] \
        pre [sintrim::session::value session v($pre)]]
    dict set result cinj [injection_capacitance session]
    return $result
}

# Whole capacitance through which INJ delivers charge into IN, wiring included
# An AC run at 1 MHz reads the current into IN with IN and PRE held at AC ground
# by the bench's hold capacitors, which are raised to 1 uF for that run alone.
proc sintrim::channel::injection_capacitance {sessionVariable {source vinj} {inj inj}
        {probe vholdin} {holds {choldin choldpre}}} {
    upvar 1 $sessionVariable session
    foreach hold $holds {
        sintrim::session::run session "alter $hold = 1u"
    }
    sintrim::session::run session "alter @$source\[acmag\] = 1"
    sintrim::session::run session "ac lin 1 1meg 1meg"
    sintrim::session::run session \
        "let cinj_whole = real(mean(imag(i($probe) / v($inj)) / (2 * pi * frequency)))"
    set capacitance [sintrim::session::value session cinj_whole]
    sintrim::session::run session "alter @$source\[acmag\] = 0"
    foreach hold $holds {
        sintrim::session::run session "alter $hold = 1e-21"
    }
    # a femtofarad is far below any injection capacitor, so less means no path
    if {!($capacitance > 1e-15)} {
        error "no capacitance from [string toupper $inj] into IN: $capacitance F"
    }
    return $capacitance
}

proc sintrim::channel::set_code {sessionVariable code dvdd} {
    upvar 1 $sessionVariable session
    if {![string is entier -strict $code] || $code < 0 || $code > 15} {
        error "trim code must be 0 to 15, not \"$code\""
    }
    foreach bit {0 1 2 3} {
        set level [expr {(($code >> $bit) & 1) * $dvdd}]
        sintrim::session::run session "alter @vtrim$bit\[pwl\] = \[ 0 $level 1 $level \]"
    }
}

proc sintrim::channel::set_vth {sessionVariable volts} {
    upvar 1 $sessionVariable session
    sintrim::session::run session "alter @vvth\[pwl\] = \[ 0 $volts 1 $volts \]"
}

proc sintrim::channel::set_itrim {sessionVariable amperes} {
    upvar 1 $sessionVariable session
    sintrim::session::run session "alter iitrim dc = $amperes"
}

proc sintrim::channel::set_leakage {sessionVariable amperes} {
    upvar 1 $sessionVariable session
    sintrim::session::run session "alter ileak dc = $amperes"
}

# Step on INJ for a charge; electrons step it down, holes (negative) step it up
proc sintrim::channel::step_volts {electrons cinj} {
    variable electron
    variable baseline
    if {$cinj <= 0} {
        error "injection capacitor must be positive, got $cinj"
    }
    expr {$baseline - $electrons * $electron / $cinj}
}

proc sintrim::channel::inject {sessionVariable electrons cinj {stop 0}} {
    upvar 1 $sessionVariable session
    variable injectAt
    variable window
    variable baseline
    set level [step_volts $electrons $cinj]
    sintrim::session::run session \
        "alter @vinj\[pulse\] = \[ $baseline $level $injectAt 2n 2n 1 2 \]"
    if {$stop == 0} {
        set stop [expr {$injectAt + $window + 10e-9}]
    }
    sintrim::session::run session "tran 2n $stop"
}

# Pulsed gain at PRE from a 2000 e- injection
proc sintrim::channel::gain {sessionVariable cinj} {
    upvar 1 $sessionVariable session
    variable injectAt
    inject session 2000 $cinj 0.6e-6
    set base [sintrim::session::measure session tran pre_base \
        "find v(xch.pre) at=[expr {$injectAt - 1e-9}]"]
    set top [sintrim::session::measure session tran pre_top \
        "max v(xch.pre) from=$injectAt to=0.6e-6"]
    expr {($top - $base) / 2000.0}
}

# VTH minus REF at each code, from one transient that steps through the codes
# Each code is held for 0.6 us, some 30 time constants of REF, and read at its end.
proc sintrim::channel::drops {sessionVariable dvdd {codes {}}} {
    upvar 1 $sessionVariable session
    if {$codes eq ""} {
        for {set code 0} {$code < 16} {incr code} {
            lappend codes $code
        }
    }
    set slot 0.6e-6
    foreach bit {0 1 2 3} {
        set points {}
        set start 0.0
        foreach code $codes {
            if {![string is entier -strict $code] || $code < 0 || $code > 15} {
                error "trim code must be 0 to 15, not \"$code\""
            }
            set level [expr {(($code >> $bit) & 1) * $dvdd}]
            lappend points $start $level [expr {$start + $slot - 2e-9}] $level
            set start [expr {$start + $slot}]
        }
        sintrim::session::run session "alter @vtrim$bit\[pwl\] = \[ $points \]"
    }
    sintrim::session::run session "alter @vinj\[pulse\] = \[ 0.9 0.9 1 2n 2n 1 2 \]"
    sintrim::session::run session "tran 20n $start"
    sintrim::session::run session "let ref_drop = v(vth) - v(xch.ref)"
    set result {}
    set index 0
    foreach code $codes {
        set at [expr {($index + 1) * $slot - 5e-9}]
        lappend result [sintrim::session::measure session tran drop_$index \
            "find ref_drop at=$at"]
        incr index
    }
    return $result
}

# VTH at which OUT trips at rest, from a slow falling ramp of VTH
# The discriminator's delay times the ramp's rate moves the trip, by about
# 0.1 mV at 2 mV/us. A bench that compares trips takes them all at one rate,
# so that this lag cancels.
proc sintrim::channel::dc_trip {sessionVariable center vdd {span 0.02} {rate 1000.0}} {
    upvar 1 $sessionVariable session
    set high [expr {$center + $span}]
    set low [expr {$center - $span}]
    set settle 2e-6
    set duration [expr {2 * $span / $rate}]
    set end [expr {$settle + $duration}]
    sintrim::session::run session "alter @vinj\[pulse\] = \[ 0.9 0.9 1 2n 2n 1 2 \]"
    sintrim::session::run session \
        "alter @vvth\[pwl\] = \[ 0 $high $settle $high $end $low [expr {$end + 1}] $low \]"
    sintrim::session::run session "tran 50n $end"
    set crossing [sintrim::session::measure session tran out_rise \
        "when v(out)=[expr {$vdd / 2}] rise=1 from=$settle"]
    expr {$high - ($crossing - $settle) * $rate}
}

# Whether a charge fires the discriminator within the window
# Electrons count as a hit when OUT goes high; holes, for a pixel that fires at
# rest, count as a hit when OUT stays high throughout.
proc sintrim::channel::fired {electrons outMax outMin half} {
    foreach value [list $electrons $outMax $outMin $half] {
        if {![string is double -strict $value]} {
            error "fired needs numbers, got \"$value\""
        }
    }
    if {$electrons >= 0} {
        return [expr {$outMax > $half}]
    }
    return [expr {$outMin > $half}]
}

proc sintrim::channel::fires {sessionVariable cinj vdd electrons} {
    upvar 1 $sessionVariable session
    variable injectAt
    variable window
    inject session $electrons $cinj
    set from [expr {$injectAt + 2e-9}]
    set to [expr {$injectAt + $window}]
    set outMax [sintrim::session::measure session tran out_max "max v(out) from=$from to=$to"]
    set outMin [sintrim::session::measure session tran out_min "min v(out) from=$from to=$to"]
    fired $electrons $outMax $outMin [expr {$vdd / 2}]
}

# Threshold in electrons by bisecting the injected charge
proc sintrim::channel::threshold {sessionVariable cinj vdd center halfWidth steps} {
    upvar 1 $sessionVariable session
    set result [bisect [expr {$center - $halfWidth}] [expr {$center + $halfWidth}] $steps \
        [list ::sintrim::channel::Trial $session $cinj $vdd] 6]
    dict get $result threshold
}

# One trial of the bisection; the session's pipe is shared, so a copy serves
proc sintrim::channel::Trial {session cinj vdd electrons} {
    fires session $cinj $vdd $electrons
}

# Thresholds at every code from the DAC's drops, referred to the threshold at one code
proc sintrim::channel::predicted_thresholds {pulsed referenceCode drops gainVoltsPerElectron} {
    if {$gainVoltsPerElectron <= 0} {
        error "gain must be positive, got $gainVoltsPerElectron"
    }
    if {$referenceCode < 0 || $referenceCode >= [llength $drops]} {
        error "reference code $referenceCode has no drop"
    }
    set reference [lindex $drops $referenceCode]
    set result {}
    foreach drop $drops {
        lappend result [expr {$pulsed + ($reference - $drop) / $gainVoltsPerElectron}]
    }
    return $result
}

# Mean step of the DAC in electrons
proc sintrim::channel::step_electrons {drops gainVoltsPerElectron} {
    if {[llength $drops] < 2} {
        error "a step needs at least two codes"
    }
    expr {([lindex $drops end] - [lindex $drops 0]) / ([llength $drops] - 1) / $gainVoltsPerElectron}
}

# DC threshold in electrons at every code, from the DC trip at one code
# REF is VTH less the code's drop, so the trip at another code moves by the
# difference of the drops.
proc sintrim::channel::dc_thresholds {vth trip tripCode drops gainVoltsPerElectron} {
    if {$gainVoltsPerElectron <= 0} {
        error "gain must be positive, got $gainVoltsPerElectron"
    }
    predicted_thresholds [expr {($vth - $trip) / $gainVoltsPerElectron}] $tripCode $drops \
        $gainVoltsPerElectron
}

# Pulsed gain with VTH 8 mV above the DC trip, near its setting
# The discriminator's pair loads PRE less when it is switched hard, so the gain
# is taken with the threshold in place. VTH is left there.
proc sintrim::channel::gain_near_trip {sessionVariable cinj trip} {
    upvar 1 $sessionVariable session
    set_vth session [expr {$trip + 0.008}]
    gain session $cinj
}

# CPU seconds of this process and of its ended children
# /proc counts in USER_HZ, which Linux fixes at 100 for every kernel.
proc sintrim::channel::cpu_seconds {{statPath ""}} {
    if {$statPath eq ""} {
        set statPath /proc/[pid]/stat
    }
    set channel [open $statPath r]
    set text [read $channel]
    close $channel
    # Fields after the command name, which sits in parentheses and may hold spaces
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
    set ticks [lrange $fields 11 14]
    if {[llength $ticks] != 4} {
        error "unreadable $statPath"
    }
    set total 0
    foreach tick $ticks {
        if {![string is entier -strict $tick]} {
            error "unreadable $statPath"
        }
        incr total $tick
    }
    expr {$total / 100.0}
}
