# Threshold trim of one mismatch sample

package require Tcl 8.6
set root [pwd]
source [file join $root scripts trim_code.tcl]
namespace import sintrim::channel::* sintrim::trim::*

proc Main {} {
    global root
    set referenceCode $sintrim::trim::referenceCode
    set folder [need SIGNOFF_DIR]
    write_decks $folder [need SIGNOFF_HEADER] [need SIGNOFF_NETLIST] $root
    set settings [chip_settings $folder]

    # measure this sample's DC thresholds at the same settings and choose its code
    progress "sample at the chip-wide settings"
    set session [sintrim::session::start [file join $folder sample.sp] [file join $folder sample.log]]
    set sample [sample_code session $settings]
    set code [dict get $sample code]
    set dcThresholds [dict get $sample dc_thresholds]

    # bisect the pulsed threshold before and after trim, about the DC prediction
    set untrimmed [pulsed_threshold session $settings $sample $referenceCode]
    if {$code == $referenceCode} {
        set trimmed $untrimmed
    } else {
        set trimmed [pulsed_threshold session $settings $sample $code]
    }
    sintrim::session::stop session

    figure thr_untrimmed_e $untrimmed
    figure thr_trimmed_e $trimmed
    figure code $code
    figure code_at_rail [expr {$code == 0 || $code == 15}]
    figure dc_threshold_e [lindex $dcThresholds $code]
    figure pulsed_minus_dc_e [expr {$trimmed - [lindex $dcThresholds $code]}]
    figure dc_target_e [dict get $settings dc_target]
    figure dc_untrimmed_e [lindex $dcThresholds $referenceCode]
    figure gain_uv_per_e [expr {[dict get $sample gain] * 1e6}]
    figure step_e [step_electrons [dict get $sample drops] [dict get $sample gain]]
    figure cinj_ff [expr {[dict get $sample cinj] * 1e15}]
    figure fires_at_rest [expr {$untrimmed < 0}]
    figure itrim_na [expr {[dict get $settings itrim] * 1e9}]
    figure vth_v [dict get $settings vth]

    # parts of the distance from the mismatch-free channel's threshold
    dict for {name value} [dispersion_parts $trimmed [lindex $dcThresholds $code] \
            [dict get $settings dc_target] [dict get $settings offset] [dict get $settings gain] \
            [dict get $sample gain]] {
        figure $name $value
    }
    figure nominal_pulsed_minus_dc_e [dict get $settings offset]
    figure nominal_gain_uv_per_e [expr {[dict get $settings gain] * 1e6}]
    figure cpu_s [cpu_seconds]
}

if {[catch Main message]} {
    puts stderr "trim: $message"
    exit 1
}
