# Trim code of one mismatch sample

package require Tcl 8.6
namespace eval sintrim::trim {
    variable scripts [file dirname [file normalize [info script]]]
}
source [file join $sintrim::trim::scripts channel_runs.tcl]

namespace eval sintrim::trim {
    namespace export progress write_decks chip_settings place_threshold sample_code pulsed_threshold \
        controller_lines controller_code code_from_levels dispersion_parts
    namespace import ::sintrim::channel::* ::sintrim::measure::choose_code

    variable targetElectrons 1000.0
    # 16 codes of 128 e- span +-2.6 sigma of the DC spread at ss_cold, the widest
    variable stepElectrons 128.0
    variable referenceCode 8
    variable nominalItrim 9.6e-9
    variable halfWidth 50.0
    variable halvings 4

    # VTH ramps for the DC trips; the mismatch-free channel trips within 1 mV of PRE
    # plus code 8's drop, a sample within about 6 sigma of its spread
    variable nominalSpan 0.005
    variable sampleSpan 0.02
    variable tripRate 2000.0

    variable started [clock milliseconds]
}

proc sintrim::trim::progress {text} {
    variable started
    puts [format "%5.1f s  %s" [expr {([clock milliseconds] - $started) / 1000.0}] $text]
}

# Decks of this sample and of the mismatch-free channel at the same corner
proc sintrim::trim::write_decks {folder headerPath netlist root} {
    set channel [open $headerPath r]
    set header [read $channel]
    close $channel
    set nominalHeader [file join $folder nominal_header.spice]
    set channel [open $nominalHeader w]
    puts -nonewline $channel [nominal_header $header]
    close $channel
    write_deck [file join $folder nominal.sp] "sintrim trim, mismatch-free channel" \
        $nominalHeader $netlist $root
    write_deck [file join $folder sample.sp] "sintrim trim, this sample" \
        $headerPath $netlist $root
}

# Chip-wide ITRIM and VTH, and the DC target, from the mismatch-free channel
proc sintrim::trim::chip_settings {folder} {
    variable stepElectrons
    variable referenceCode
    variable nominalItrim
    variable nominalSpan
    variable tripRate

    # set ITRIM for the chosen step
    progress "chip-wide settings from the mismatch-free channel"
    set session [sintrim::session::start [file join $folder nominal.sp] [file join $folder nominal.log]]
    set rest [rest session]
    set vdd [dict get $rest vdd]
    set dvdd [dict get $rest dvdd]
    set cinj [dict get $rest cinj]
    set_itrim session $nominalItrim
    lassign [drops session $dvdd [list 0 $referenceCode 15]] first referenceDrop last
    set_code session $referenceCode $dvdd
    set trip [dc_trip session [expr {[dict get $rest pre] + $referenceDrop}] $vdd \
        $nominalSpan $tripRate]
    set gain [gain_near_trip session $cinj $trip]

    # scale ITRIM; the trip moves with code 8's drop, because REF's trip level stays put
    set scale [expr {$stepElectrons / ([step_electrons [list $first $last] $gain] / 15)}]
    set itrim [expr {$nominalItrim * $scale}]
    set trip [expr {$trip + ($scale - 1) * $referenceDrop}]
    set_itrim session $itrim

    set placed [place_threshold session $cinj $vdd $trip $gain]
    sintrim::session::stop session
    progress [format "ITRIM %.4g A, VTH %.6g V, pulsed minus DC %.1f e-, DC target %.1f e-" \
        $itrim [dict get $placed vth] [dict get $placed offset] [dict get $placed dc_target]]
    dict merge [dict create vdd $vdd dvdd $dvdd itrim $itrim gain $gain] $placed
}

# VTH and the DC target of a mismatch-free channel, from its trip at code 8
proc sintrim::trim::place_threshold {sessionVariable cinj vdd trip gain} {
    upvar 1 $sessionVariable session
    variable targetElectrons
    variable stepElectrons
    variable halfWidth
    variable halvings

    # find the DC threshold at which the pulsed one is 1000 e-, the DC target
    set vth [expr {$trip + $targetElectrons * $gain}]
    set_vth session $vth
    set pulsed [threshold session $cinj $vdd $targetElectrons $halfWidth $halvings]
    set offset [expr {$pulsed - $targetElectrons}]
    set dcTarget [expr {$targetElectrons - $offset}]

    # put code 8 half a step below the target, so that 1000 e- lies between codes 7 and 8
    set vth [expr {$vth - ($offset + $stepElectrons / 2) * $gain}]
    dict create vth $vth offset $offset dc_target $dcTarget
}

# DC thresholds of this sample at the chip-wide settings, and the code nearest the DC target
proc sintrim::trim::sample_code {sessionVariable settings} {
    upvar 1 $sessionVariable session
    variable referenceCode
    variable sampleSpan
    variable tripRate
    set vdd [dict get $settings vdd]
    set dvdd [dict get $settings dvdd]
    set vth [dict get $settings vth]

    # measure the DAC's drops and the DC trip at code 8
    set_itrim session [dict get $settings itrim]
    set_vth session $vth
    set rest [rest session]
    set cinj [dict get $rest cinj]
    set codeDrops [drops session $dvdd]
    set_code session $referenceCode $dvdd
    set trip [dc_trip session [expr {[dict get $rest pre] + [lindex $codeDrops $referenceCode]}] $vdd \
        $sampleSpan $tripRate]
    set gain [gain_near_trip session $cinj $trip]
    set_vth session $vth
    set dcThresholds [dc_thresholds $vth $trip $referenceCode $codeDrops $gain]

    # choose the code whose DC threshold lies nearest the DC target
    set code [choose_code $dcThresholds [dict get $settings dc_target]]
    progress [format "DC threshold %.1f e- at code %d, %.1f e- at chosen code %d" \
        [lindex $dcThresholds $referenceCode] $referenceCode [lindex $dcThresholds $code] $code]
    dict create pre [dict get $rest pre] cinj $cinj drops $codeDrops gain $gain \
        dc_thresholds $dcThresholds code $code
}

# Pulsed threshold at one code, bisected about its DC threshold plus the chip-wide offset
proc sintrim::trim::pulsed_threshold {sessionVariable settings sample code} {
    upvar 1 $sessionVariable session
    variable halfWidth
    variable halvings
    set_code session $code [dict get $settings dvdd]
    set center [expr {[lindex [dict get $sample dc_thresholds] $code] + [dict get $settings offset]}]
    set result [threshold session [dict get $sample cinj] [dict get $settings vdd] $center \
        $halfWidth $halvings]
    progress [format "pulsed threshold at code %d: %.1f e-" $code $result]
    return $result
}

# Parts of a trimmed threshold's distance from the mismatch-free channel's, which
# is its DC target plus its pulsed-minus-DC offset (the 1000 e- target)
# The DC residual after the code choice is the quantisation, with the sample's
# own step and DNL. The nominal offset is held in volts at PRE and read at the
# sample's gain: what that moves is the gain part, and the rest of the sample's
# own offset is its random part. The three add up to the distance exactly.
proc sintrim::trim::dispersion_parts {trimmed dcThreshold dcTarget offset nominalGain gain} {
    foreach {name value} [list "trimmed threshold" $trimmed "DC threshold" $dcThreshold \
            "DC target" $dcTarget offset $offset "nominal gain" $nominalGain gain $gain] {
        if {![string is double -strict $value]} {
            error "$name is not a number: \"$value\""
        }
    }
    if {$nominalGain <= 0 || $gain <= 0} {
        error "gains must be positive, got $nominalGain and $gain"
    }
    set heldOffset [expr {$offset * $nominalGain / $gain}]
    dict create part_quantisation_e [expr {$dcThreshold - $dcTarget}] \
        part_pulsed_e [expr {$trimmed - $dcThreshold - $heldOffset}] \
        part_gain_e [expr {$heldOffset - $offset}]
}

# Deck lines that load the controller, set its injection to the target charge and
# start its search
proc sintrim::trim::controller_lines {library cinj start} {
    variable targetElectrons
    if {![file isfile $library]} {
        error "the trim controller's library $library is missing; build it with make cosim"
    }
    list ".model sar_logic d_cosim simulation=\"[file normalize $library]\" delay=300p" \
        [format ".param inject_level=%.9g search_start=%.9g" \
            [step_volts $targetElectrons $cinj] $start]
}

# Code on the controller's trim outputs when done rises, from one transient
# Run it once a session: the co-simulation keeps its state between analyses.
proc sintrim::trim::controller_code {sessionVariable dvdd stop} {
    upvar 1 $sessionVariable session
    set output [sintrim::session::run session "tran 2n $stop"]
    foreach line $output {
        if {[regexp {d_cosim failed|Cannot open shared library} $line]} {
            error "the controller did not load: $line"
        }
    }
    set half [expr {$dvdd / 2}]
    set highest [sintrim::session::measure session tran done_max "max v(done)"]
    if {$highest < $half} {
        error [format "done never rose within %.3g us" [expr {$stop * 1e6}]]
    }
    set doneAt [sintrim::session::measure session tran done_at "when v(done)=$half rise=1"]
    set levels {}
    foreach bit {0 1 2 3} {
        lappend levels [sintrim::session::measure session tran trim_level_$bit \
            "find v(trim$bit) at=$doneAt"]
    }
    dict create done_at $doneAt code [code_from_levels $levels $dvdd]
}

# Code from the trim pins' levels, bit 0 first
proc sintrim::trim::code_from_levels {levels dvdd} {
    if {[llength $levels] != 4} {
        error "expected 4 trim levels, got [llength $levels]"
    }
    if {![string is double -strict $dvdd] || $dvdd <= 0} {
        error "digital supply must be a positive number, not \"$dvdd\""
    }
    set code 0
    set bit 0
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "trim bit $bit level is not a number: \"$level\""
        }
        if {$level > 0.2 * $dvdd && $level < 0.8 * $dvdd} {
            error "trim bit $bit sits at $level V, neither low nor high"
        }
        if {$level >= 0.8 * $dvdd} {
            incr code [expr {1 << $bit}]
        }
        incr bit
    }
    return $code
}
