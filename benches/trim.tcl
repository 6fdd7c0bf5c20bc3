# Threshold trim of one mismatch sample

package require Tcl 8.6
set root [pwd]
source [file join $root scripts channel_runs.tcl]
namespace import sintrim::channel::* sintrim::measure::choose_code

set targetElectrons 1000.0
set stepElectrons 150.0
set referenceCode 8
set nominalItrim 9.6e-9
set halfWidth 50.0
set halvings 4

# VTH ramps for the DC trips; the mismatch-free channel trips within 1 mV of PRE
# plus code 8's drop, a sample within about 6 sigma of its spread
set nominalSpan 0.005
set sampleSpan 0.02
set tripRate 2000.0

proc Progress {text} {
    global started
    puts [format "%5.1f s  %s" [expr {([clock milliseconds] - $started) / 1000.0}] $text]
}

proc Main {} {
    global root targetElectrons stepElectrons referenceCode nominalItrim halfWidth halvings \
        nominalSpan sampleSpan tripRate
    set folder [need SIGNOFF_DIR]
    set headerPath [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set channel [open $headerPath r]
    set header [read $channel]
    close $channel

    # write the sample's deck and the mismatch-free one
    set nominalHeader [file join $folder nominal_header.spice]
    set channel [open $nominalHeader w]
    puts -nonewline $channel [nominal_header $header]
    close $channel
    write_deck [file join $folder nominal.sp] "sintrim trim, mismatch-free channel" \
        $nominalHeader $netlist $root
    write_deck [file join $folder sample.sp] "sintrim trim, this sample" \
        $headerPath $netlist $root

    # set ITRIM for a 150 e- step on the mismatch-free channel
    Progress "chip-wide settings from the mismatch-free channel"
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

    # find the DC threshold at which the pulsed one is 1000 e-, the DC target
    set vth [expr {$trip + $targetElectrons * $gain}]
    set_vth session $vth
    set pulsed [threshold session $cinj $vdd $targetElectrons $halfWidth $halvings]
    set offset [expr {$pulsed - $targetElectrons}]
    set dcTarget [expr {$targetElectrons - $offset}]

    # put code 8 half a step below the target, so that 1000 e- lies between codes 7 and 8
    set vth [expr {$vth - ($offset + $stepElectrons / 2) * $gain}]
    sintrim::session::stop session
    Progress [format "ITRIM %.4g A, VTH %.6g V, pulsed minus DC %.1f e-, DC target %.1f e-" \
        $itrim $vth $offset $dcTarget]

    # measure this sample's DC thresholds at the same settings
    Progress "sample at the chip-wide settings"
    set session [sintrim::session::start [file join $folder sample.sp] [file join $folder sample.log]]
    set_itrim session $itrim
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
    set code [choose_code $dcThresholds $dcTarget]
    Progress [format "DC threshold %.1f e- at code %d, %.1f e- at chosen code %d" \
        [lindex $dcThresholds $referenceCode] $referenceCode [lindex $dcThresholds $code] $code]

    # bisect the pulsed threshold before and after trim, about the DC prediction
    set untrimmed [threshold session $cinj $vdd \
        [expr {[lindex $dcThresholds $referenceCode] + $offset}] $halfWidth $halvings]
    Progress [format "pulsed threshold at code %d: %.1f e-" $referenceCode $untrimmed]
    if {$code == $referenceCode} {
        set trimmed $untrimmed
    } else {
        set_code session $code $dvdd
        set trimmed [threshold session $cinj $vdd \
            [expr {[lindex $dcThresholds $code] + $offset}] $halfWidth $halvings]
    }
    sintrim::session::stop session
    Progress [format "pulsed threshold at code %d: %.1f e-" $code $trimmed]

    figure thr_untrimmed_e $untrimmed
    figure thr_trimmed_e $trimmed
    figure code $code
    figure code_at_rail [expr {$code == 0 || $code == 15}]
    figure dc_threshold_e [lindex $dcThresholds $code]
    figure pulsed_minus_dc_e [expr {$trimmed - [lindex $dcThresholds $code]}]
    figure dc_target_e $dcTarget
    figure gain_uv_per_e [expr {$gain * 1e6}]
    figure step_e [step_electrons $codeDrops $gain]
    figure cinj_ff [expr {$cinj * 1e15}]
    figure fires_at_rest [expr {$untrimmed < 0}]
    figure itrim_na [expr {$itrim * 1e9}]
    figure vth_v $vth
    figure cpu_s [cpu_seconds]
}

set started [clock milliseconds]
if {[catch Main message]} {
    puts stderr "trim: $message"
    exit 1
}
