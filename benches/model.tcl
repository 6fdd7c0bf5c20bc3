# Channel model against the transistors

package require Tcl 8.6
set root [pwd]
source [file join $root scripts model_runs.tcl]
namespace import sintrim::channel::need sintrim::channel::figure sintrim::channel::cpu_seconds
namespace import sintrim::fit::worst_error_pct sintrim::fit::linearity_pct

set charges {2000 4000 8000 16000}
set stops {1.2e-6 1.5e-6 2.5e-6 2.5e-6}

proc Progress {text} {
    global started
    puts [format "%5.1f s  %s" [expr {([clock milliseconds] - $started) / 1000.0}] $text]
}

# Print a fitted parameter beside the block run's figure it stands for
proc Beside {parameter value unit block {blockValue ""}} {
    set text [format "  %-12s %10.4g %-8s block run: %s" $parameter $value $unit $block]
    if {$blockValue ne ""} {
        append text [format " %.4g" $blockValue]
    }
    Progress $text
}

proc Main {} {
    global root charges stops
    set folder [need SIGNOFF_DIR]
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set temperature [need SIGNOFF_TEMP]
    set fit [sintrim::model::fit_channel $folder $header $netlist $temperature $root]
    foreach name {osdi bias preamp disc preampFit discFit preampParameters discParameters} {
        set $name [dict get $fit $name]
    }

    Progress [format "parameters beside their block runs (%d and %d iterations)" \
        [dict get $preampFit iterations] [dict get $discFit iterations]]
    set p $preampParameters
    set d $discParameters
    Beside ikrum [expr {[dict get $p ikrum] * 1e9}] nA "bias IB_KRUM, nA" \
        [expr {[dict get $bias ib_krum] * 1e9}]
    Beside cf [expr {[dict get $p cf] * 1e15}] fF "preamp gain, uV/e-" \
        [expr {[dict get $preamp gain] * 1e6}]
    Beside gm [expr {[dict get $p gm] * 1e6}] uS "preamp pulse fit, weighted rms %" \
        [dict get $preampFit rms_pct]
    foreach name {tau_fold n_krum ckd cks} scale {1e9 1 1e12 1e15} unit {ns "" pF fF} {
        Beside $name [expr {[dict get $p $name] * $scale}] $unit "preamp pulses at 2000, 8000 and 16000 e-"
    }
    Beside vbl [dict get $p vbl] V "bias VBL, V" [dict get $bias vbl]
    Beside vos_krum [expr {[dict get $p vos_krum] * 1e3}] mV "preamp PRE at rest, V" \
        [dict get $preamp pre_rest]
    Beside en [expr {[dict get $p en] * 1e9}] nV/rtHz "preamp noise at PRE, uV rms" \
        [expr {[dict get $preamp noise_total] * 1e6}]
    Beside en_flicker [expr {[dict get $p en_flicker] * 1e6}] uV/rtHz "model noise at PRE, uV rms" \
        [expr {[dict get $preampFit noise_total] * 1e6}]
    Beside in_white [expr {[dict get $p in_white] * 1e15}] fA/rtHz "preamp noise spectrum at PRE"
    Beside vos [expr {[dict get $d vos] * 1e3}] mV "disc trip less REF, mV" \
        [expr {[dict get $disc vos] * 1e3}]
    Beside step [expr {[dict get $d step] * 1e3}] mV "DAC drop at code 8, mV" \
        [expr {[lindex [dict get $bias drops] 1] * 1e3}]
    Beside ivth [expr {[dict get $d ivth] * 1e9}] nA "DAC IB_DAC, nA" \
        [expr {[dict get $bias ib_dac] * 1e9}]
    foreach name {gain1 swing1 tau1 gain2 tau2 tau2_fall} scale {1 1 1e9 1 1e9 1e9} {
        Beside $name [expr {[dict get $d $name] * $scale}] "" "disc delays on the events below"
    }
    set worstDelay 0.0
    foreach {blockLead blockTrail} [dict get $disc delays] {modelLead modelTrail} [dict get $discFit delays] \
            event [sintrim::model::event_labels] {
        Progress [format "  %-24s lead %6.1f ns (block %6.1f), trail %6.1f ns (block %6.1f)" \
            $event $modelLead $blockLead $modelTrail $blockTrail]
        set worstDelay [expr {max($worstDelay, abs($modelLead - $blockLead), abs($modelTrail - $blockTrail))}]
    }

    # the model channel
    Progress "model channel: threshold at 1000 e-, then ToT"
    set deck [file join $folder channel_model.sp]
    sintrim::model::channel_model_deck $deck $osdi $header $netlist $preampParameters $discParameters
    set session [sintrim::model::start $deck [file join $folder channel_model.log]]
    set modelSetting [sintrim::model::set_threshold session xmodel.pre]
    set modelTots {}
    foreach charge $charges stop $stops {
        lappend modelTots [sintrim::model::tot session $modelSetting $charge $stop]
    }
    sintrim::session::stop session

    # the transistor channel at the same settings
    Progress "transistor channel: threshold at 1000 e-, then ToT"
    set deck [file join $folder channel.sp]
    sintrim::channel::write_deck $deck "sintrim channel for the model" $header $netlist $root
    set session [sintrim::model::start $deck [file join $folder channel.log]]
    set setting [sintrim::model::set_threshold session xch.pre]
    set tots {}
    foreach charge $charges stop $stops {
        lappend tots [sintrim::model::tot session $setting $charge $stop]
        Progress [format "  %5d e-: ToT %.1f ns on the model, %.1f ns on the transistors" \
            $charge [expr {[lindex $modelTots [llength $tots]-1] * 1e9}] [expr {[lindex $tots end] * 1e9}]]
    }
    sintrim::session::stop session

    # figures
    # Linearity is the worst distance of the model's ToT from its least-squares
    # line over the four charges, in percent of the line at that charge.
    figure tot_error_pct [worst_error_pct $modelTots $tots]
    figure tot_linearity_pct [linearity_pct $charges $modelTots]
    figure tot_16k_us [expr {[lindex $modelTots end] * 1e6}]
    foreach charge $charges model $modelTots transistor $tots {
        figure tot_[expr {$charge / 1000}]k_model_ns [expr {$model * 1e9}]
        figure tot_[expr {$charge / 1000}]k_transistors_ns [expr {$transistor * 1e9}]
    }
    figure gain_model_uv_per_e [expr {[dict get $modelSetting gain] * 1e6}]
    figure gain_transistors_uv_per_e [expr {[dict get $setting gain] * 1e6}]
    figure vth_model_v [dict get $modelSetting vth]
    figure vth_transistors_v [dict get $setting vth]
    figure ikrum_na [expr {[dict get $p ikrum] * 1e9}]
    figure block_ib_krum_na [expr {[dict get $bias ib_krum] * 1e9}]
    figure cf_ff [expr {[dict get $p cf] * 1e15}]
    figure block_gain_uv_per_e [expr {[dict get $preamp gain] * 1e6}]
    figure fit_gain_uv_per_e [expr {[dict get $preampFit gain] * 1e6}]
    figure gm_us [expr {[dict get $p gm] * 1e6}]
    figure tau_fold_ns [expr {[dict get $p tau_fold] * 1e9}]
    figure preamp_fit_rms_pct [dict get $preampFit rms_pct]
    figure n_krum [dict get $p n_krum]
    figure ckd_pf [expr {[dict get $p ckd] * 1e12}]
    figure cks_ff [expr {[dict get $p cks] * 1e15}]
    figure en_nv [expr {[dict get $p en] * 1e9}]
    figure en_flicker_uv [expr {[dict get $p en_flicker] * 1e6}]
    figure in_white_fa [expr {[dict get $p in_white] * 1e15}]
    figure block_noise_uv [expr {[dict get $preamp noise_total] * 1e6}]
    figure model_noise_uv [expr {[dict get $preampFit noise_total] * 1e6}]
    figure vos_mv [expr {[dict get $d vos] * 1e3}]
    figure step_mv [expr {[dict get $d step] * 1e3}]
    figure block_drop8_mv [expr {[lindex [dict get $bias drops] 1] * 1e3}]
    figure ivth_na [expr {[dict get $d ivth] * 1e9}]
    figure tau1_ns [expr {[dict get $d tau1] * 1e9}]
    figure gain1 [dict get $d gain1]
    figure swing1_v [dict get $d swing1]
    figure tau2_ns [expr {[dict get $d tau2] * 1e9}]
    figure gain2 [dict get $d gain2]
    figure tau2_fall_ns [expr {[dict get $d tau2_fall] * 1e9}]
    figure disc_delay_error_ns $worstDelay
    figure cpu_s [cpu_seconds]
}

set started [clock milliseconds]
if {[catch Main message]} {
    puts stderr "model: $message"
    exit 1
}
