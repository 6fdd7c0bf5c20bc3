# Macro-pixel of the channel model, trimmed

package require Tcl 8.6
set root [pwd]
source [file join $root scripts model_runs.tcl]
source [file join $root scripts trim_code.tcl]
source [file join $root scripts macro_trim.tcl]
namespace import sintrim::channel::* sintrim::trim::progress sintrim::trim::write_decks \
    sintrim::trim::chip_settings sintrim::trim::place_threshold sintrim::trim::sample_code \
    sintrim::macro::*
namespace import ::sintrim::measure::choose_code ::sintrim::measure::sigma

set rows 2
set columns 8
set referenceCode $sintrim::trim::referenceCode
set stepElectrons $sintrim::trim::stepElectrons
set halfWidth $sintrim::trim::halfWidth
set halvings $sintrim::trim::halvings
set injectAt 50e-9
set window 300e-9

# Chip-wide settings on the mismatch-free model, as the trim bench takes them on
# the transistors; the model's step stands for ITRIM
proc ModelSettings {folder osdi header netlist preamp disc} {
    global referenceCode stepElectrons
    set deck [file join $folder nominal_model.sp]
    sintrim::model::channel_model_deck $deck $osdi $header $netlist $preamp $disc
    set session [sintrim::model::start $deck [file join $folder nominal_model_step.log]]
    set rest [rest session xmodel.pre]
    set vdd [dict get $rest vdd]
    set dvdd [dict get $rest dvdd]
    set cinj [dict get $rest cinj]
    set pre [dict get $rest pre]
    set step [dict get $disc step]
    set_code session $referenceCode $dvdd
    set trip [dc_trip session [expr {$pre + $referenceCode * $step + [dict get $disc vos]}] \
        $vdd 0.005 2000.0]
    set gain [lindex [ModelGain session {xmodel.pre} {vinj} $cinj [expr {$trip + 0.008}]] 0]
    sintrim::session::stop session

    # set the chip-wide step; the trip moves with code 8's share of it
    set newStep [expr {$stepElectrons * $gain}]
    set trip [expr {$trip + $referenceCode * ($newStep - $step)}]
    dict set disc step $newStep
    sintrim::model::channel_model_deck $deck $osdi $header $netlist $preamp $disc
    set session [sintrim::model::start $deck [file join $folder nominal_model.log]]
    sintrim::session::run session op
    set_code session $referenceCode $dvdd
    set placed [place_threshold session $cinj $vdd $trip $gain]
    sintrim::session::stop session
    progress [format "model: step %.4g mV, VTH %.6g V, pulsed minus DC %.1f e-, DC target %.1f e-" \
        [expr {$newStep * 1e3}] [dict get $placed vth] [dict get $placed offset] \
        [dict get $placed dc_target]]
    dict merge [dict create vdd $vdd dvdd $dvdd cinj $cinj gain $gain step $newStep disc $disc \
        threshold_e [expr {[dict get $placed dc_target] - $stepElectrons / 2}]] $placed
}

# Pulsed gain of each PRE from one 2000 e- injection through each source
proc ModelGain {sessionVariable pres sources cinj vth} {
    upvar 1 $sessionVariable session
    global injectAt
    set_vth session $vth
    set level [step_volts 2000 $cinj]
    foreach source $sources {
        sintrim::session::run session "alter @$source\[pulse\] = \[ 0.9 $level $injectAt 2n 2n 1 2 \]"
    }
    sintrim::session::run session "tran 0.5n 0.6u"
    set gains {}
    set index 0
    foreach pre $pres {
        set base [sintrim::session::measure session tran pre_base_$index \
            "find v($pre) at=[expr {$injectAt - 1e-9}]"]
        set top [sintrim::session::measure session tran pre_top_$index \
            "max v($pre) from=$injectAt to=0.6u"]
        lappend gains [expr {($top - $base) / 2000.0}]
        incr index
    }
    foreach source $sources {
        sintrim::session::run session "alter @$source\[pulse\] = \[ 0.9 0.9 $injectAt 2n 2n 1 2 \]"
    }
    return $gains
}

# Names of one element a pixel, pixel 1 first
proc Names {prefix count} {
    set names {}
    for {set pixel 1} {$pixel <= $count} {incr pixel} {
        lappend names $prefix$pixel
    }
    return $names
}

# Deck of the whole array, one model channel a pixel
# Each pixel takes model cards of its own, because ngspice does not carry
# instance parameters into OSDI devices reliably. Each pixel also reaches the
# VTH source through an impedance of its own, as the single channel does on
# the bench, so that the array's VTH current does not move the settings taken
# on one channel.
proc WriteArrayDeck {path osdi header netlist settings preamp pixels} {
    global root
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    lassign [injection_mim $text] width length
    set disc [dict get $settings disc]
    set lines [list "sintrim macro-pixel on the channel model" \
        ".include \"$header\"" \
        ".include \"[file join $root benches supplies.spice]\"" \
        ".include \"[file join $root benches macro_env.spice]\"" \
        "XCINJCOPY 0 0 sky130_fd_pr__cap_mim_m3_1 w=$width l=$length"]
    set pixel 1
    foreach parameters $pixels {
        set preampCard [dict replace $preamp cf [dict get $parameters cf]]
        set discCard [dict replace $disc vos [dict get $parameters vos] step [dict get $parameters step]]
        lappend lines "* pixel $pixel" \
            ".model preamp$pixel sintrim_preamp_model [sintrim::model::ModelText $preampCard]" \
            ".model disc$pixel sintrim_disc_model [sintrim::model::ModelText $discCard]" \
            "NPRE$pixel in$pixel pre$pixel 0 preamp$pixel" \
            "NDISC$pixel pre$pixel vth$pixel trim${pixel}_0 trim${pixel}_1 trim${pixel}_2 trim${pixel}_3 out$pixel vdda 0 disc$pixel" \
            "XCINJ$pixel in$pixel inj$pixel sky130_fd_pr__cap_mim_m3_1 w=$width l=$length" \
            "CSENSOR$pixel in$pixel 0 100f" \
            "RVTH$pixel vth_source vth$pixel 2k" \
            "CVTH$pixel vth$pixel 0 200f" \
            "VINJ$pixel inj${pixel}_source 0 pulse(0.9 0.9 1 2n 2n 1 2)" \
            "RINJ$pixel inj${pixel}_source inj$pixel 1k" \
            "XTOT$pixel clk out$pixel 0 0 dvdd dvdd qtot$pixel sky130_fd_sc_hd__dfxtp_1" \
            "XHIT$pixel out$pixel dvdd rstb 0 0 dvdd dvdd hit$pixel sky130_fd_sc_hd__dfrtp_1" \
            "CQTOT$pixel qtot$pixel 0 2f" \
            "CHIT$pixel hit$pixel 0 2f"
        foreach bit {0 1 2 3} {
            lappend lines "VTRIM${pixel}_$bit trim${pixel}_${bit}_source 0 pwl(0 0 1 0)" \
                "RTRIM${pixel}_$bit trim${pixel}_${bit}_source trim${pixel}_$bit 1k"
        }
        incr pixel
    }
    lappend lines ".options method=gear rshunt=1e12" ".control" "pre_osdi $osdi" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Codes of every pixel on the trim pins
proc SetCodes {sessionVariable codes dvdd} {
    upvar 1 $sessionVariable session
    set pixel 1
    foreach code $codes {
        foreach bit {0 1 2 3} {
            set level [expr {(($code >> $bit) & 1) * $dvdd}]
            sintrim::session::run session "alter @vtrim${pixel}_$bit\[pwl\] = \[ 0 $level 1 $level \]"
        }
        incr pixel
    }
}

# DC trip of every pixel from one falling ramp of VTH
proc ArrayTrips {sessionVariable center count vdd {span 0.02} {rate 2000.0}} {
    upvar 1 $sessionVariable session
    set high [expr {$center + $span}]
    set low [expr {$center - $span}]
    set settle 2e-6
    set end [expr {$settle + 2 * $span / $rate}]
    sintrim::session::run session \
        "alter @vvth\[pwl\] = \[ 0 $high $settle $high $end $low [expr {$end + 1}] $low \]"
    sintrim::session::run session "tran 50n $end"
    set trips {}
    for {set pixel 1} {$pixel <= $count} {incr pixel} {
        set crossing [sintrim::session::measure session tran trip_$pixel \
            "when v(out$pixel)=[expr {$vdd / 2}] rise=1 from=$settle"]
        lappend trips [expr {$high - ($crossing - $settle) * $rate}]
    }
    return $trips
}

# Whether each pixel fires at its own charge, from one transient of the array
proc ArrayFires {session cinj vdd charges} {
    global injectAt window
    set pixel 1
    foreach charge $charges {
        set level [step_volts $charge $cinj]
        sintrim::session::run session \
            "alter @vinj$pixel\[pulse\] = \[ 0.9 $level $injectAt 2n 2n 1 2 \]"
        incr pixel
    }
    sintrim::session::run session "tran 2n [expr {$injectAt + $window + 10e-9}]"
    set from [expr {$injectAt + 2e-9}]
    set to [expr {$injectAt + $window}]
    set result {}
    set pixel 1
    foreach charge $charges {
        set high [sintrim::session::measure session tran out_max_$pixel "max v(out$pixel) from=$from to=$to"]
        set low [sintrim::session::measure session tran out_min_$pixel "min v(out$pixel) from=$from to=$to"]
        lappend result [fired $charge $high $low [expr {$vdd / 2}]]
        incr pixel
    }
    return $result
}

# Pulsed thresholds of every pixel at its code, about its DC threshold
proc ArrayThresholds {sessionVariable settings cinj dcThresholds codes} {
    upvar 1 $sessionVariable session
    global halfWidth halvings
    set_vth session [dict get $settings vth]
    SetCodes session $codes [dict get $settings dvdd]
    set centers {}
    foreach thresholds $dcThresholds code $codes {
        lappend centers [expr {[lindex $thresholds $code] + [dict get $settings offset]}]
    }
    bisect_all $centers $halfWidth $halvings [list ArrayFires $session $cinj [dict get $settings vdd]]
}

proc Main {} {
    global root rows columns referenceCode stepElectrons
    set folder [need SIGNOFF_DIR]
    set headerPath [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set temperature [need SIGNOFF_TEMP]
    set count [expr {$rows * $columns}]

    # the model's parameters at this corner
    set fit [sintrim::model::fit_channel $folder $headerPath $netlist $temperature $root]
    set osdi [dict get $fit osdi]
    set preamp [dict get $fit preampParameters]
    set disc [dict get $fit discParameters]

    # chip-wide settings and DC target on the mismatch-free transistors
    write_decks $folder $headerPath $netlist $root
    set transistorSettings [chip_settings $folder]
    set nominalThreshold [expr {[dict get $transistorSettings dc_target] - $stepElectrons / 2}]

    # each pixel's transistors with a seed of its own
    set channel [open $headerPath r]
    set header [read $channel]
    close $channel
    set samples {}
    for {set pixel 1} {$pixel <= $count} {incr pixel} {
        progress "pixel $pixel: transistors at mismatch seed $pixel"
        set pixelHeader [file join $folder pixel_${pixel}_header.spice]
        set channel [open $pixelHeader w]
        puts -nonewline $channel [pixel_header $header $pixel]
        close $channel
        set deck [file join $folder pixel_$pixel.sp]
        write_deck $deck "sintrim macro-pixel, pixel $pixel" $pixelHeader $netlist $root
        set session [sintrim::session::start $deck [file join $folder pixel_$pixel.log]]
        set sample [sample_code session $transistorSettings]
        sintrim::session::stop session
        lappend samples [dict create \
            shift_e [expr {[lindex [dict get $sample dc_thresholds] $referenceCode] - $nominalThreshold}] \
            gain [dict get $sample gain] \
            step_e [step_electrons [dict get $sample drops] [dict get $sample gain]] \
            code [dict get $sample code]]
    }

    # chip-wide settings on the mismatch-free model, and each pixel's parameters
    set settings [ModelSettings $folder $osdi $headerPath $netlist $preamp $disc]
    set nominal [dict create vos [dict get $settings disc vos] cf [dict get $preamp cf] \
        gain [dict get $transistorSettings gain] model_gain [dict get $settings gain] \
        step [dict get $settings step] threshold_e [dict get $settings threshold_e]]
    set pixels {}
    foreach sample $samples {
        lappend pixels [pixel_parameters $nominal $sample $referenceCode]
    }

    # the array's DC trips, gains and codes
    progress "array of $rows by $columns model pixels"
    set deck [file join $folder macro.sp]
    WriteArrayDeck $deck $osdi $headerPath $netlist $settings $preamp $pixels
    set session [sintrim::model::start $deck [file join $folder macro.log]]
    sintrim::session::run session op
    # each model pixel's INJ reaches its IN through its MIM alone, so the copy is Cinj
    set cinj [sintrim::session::value session {@c.xcinjcopy.c1[capacitance]}]
    set vdd [dict get $settings vdd]
    set dvdd [dict get $settings dvdd]
    set reference {}
    for {set pixel 1} {$pixel <= $count} {incr pixel} {
        lappend reference $referenceCode
    }
    SetCodes session $reference $dvdd
    set center [expr {[dict get $settings vth] \
        - [dict get $settings threshold_e] * [dict get $settings gain]}]
    set trips [ArrayTrips session $center $count $vdd]
    set gains [ModelGain session [Names pre $count] [Names vinj $count] $cinj \
        [expr {[dict get $settings vth] + 0.05}]]
    set dcThresholds {}
    set codes {}
    foreach trip $trips gain $gains parameters $pixels {
        set drops {}
        for {set code 0} {$code < 16} {incr code} {
            lappend drops [expr {$code * [dict get $parameters step]}]
        }
        set thresholds [dc_thresholds [dict get $settings vth] $trip $referenceCode $drops $gain]
        lappend dcThresholds $thresholds
        lappend codes [choose_code $thresholds [dict get $settings dc_target]]
    }

    # pulsed thresholds before and after trim
    progress "pulsed thresholds at code $referenceCode"
    set untrimmed [ArrayThresholds session $settings $cinj $dcThresholds $reference]
    progress "pulsed thresholds at the chosen codes"
    set trimmed [ArrayThresholds session $settings $cinj $dcThresholds $codes]
    sintrim::session::stop session

    # report every pixel and the array
    progress "pixel  transistor code  model code  before (e-)  after (e-)"
    set differ 0
    set pixel 1
    foreach sample $samples code $codes before $untrimmed after $trimmed {
        progress [format "%5d  %15d  %10d  %11.1f  %10.1f" $pixel [dict get $sample code] $code $before $after]
        incr differ [expr {$code != [dict get $sample code]}]
        incr pixel
    }
    figure macro_untrimmed_e [sigma $untrimmed]
    figure macro_trimmed_e [sigma $trimmed]
    figure codes_unlike_transistors $differ
    figure model_step_e [expr {[dict get $settings step] / [dict get $settings gain]}]
    figure cpu_s [cpu_seconds]
}

if {[catch Main message]} {
    puts stderr "macro: $message"
    exit 1
}
