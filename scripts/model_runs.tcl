# Block runs and model runs for the channel model

package require Tcl 8.6
namespace eval sintrim::model {
    variable scripts [file dirname [file normalize [info script]]]
}
source [file join $sintrim::model::scripts channel_runs.tcl]
source [file join $sintrim::model::scripts model_fit.tcl]

namespace eval sintrim::model {
    namespace import ::sintrim::fit::* ::sintrim::measure::read_wrdata
    variable electron 1.602176634e-19
    variable injectAt 100e-9
    variable root [file dirname $scripts]
    variable started [clock milliseconds]

    # Preamplifier parameters that the fit moves, with their starts
    variable preampFitted {cf 20e-15 gm 40e-6 tau_fold 3e-9 n_krum 1.4 ikrum 16e-9 ckd 1e-12
        cks 100e-15}

    # Estimates that the fit leaves alone, because the rise fixes only their
    # combination with gm: the input device's capacitance and PRE's load, which
    # is mostly the discriminator's pair
    variable preampFixed {cin 60e-15 cout 300e-15 gain_dc 1000 n_mirror 1.3}

    # The first stage's gain and swing are bounded to what the block can do:
    # a low-gain stage whose outputs stay between the rails.
    variable discFitted {gain1 20 swing1 0.7 tau1 40e-9 gain2 10 tau2 30e-9 tau2_fall 30e-9}
    variable discLower {1 0.02 1e-9 0.1 1e-9 1e-9}
    variable discUpper {50 1.0 500e-9 1000 500e-9 500e-9}

    # Discriminator events: rise slope and fall slope in V/us, peak above the
    # trip in V, hold at the peak in ns. Each starts and ends at the rest level
    # of a 1000 e- threshold. The preamplifier's own pulses follow them.
    variable events {
        {0.5 0.002 200 0.5}
        {0.5 0.005 200 0.5}
        {0.5 0.02 200 0.5}
        {0.5 0.1 200 0.5}
    }

    # Unit noise densities of the model's three sources
    variable noiseUnits {en 1e-9 en_flicker 1e-6 in_white 1e-15}

    # Charges of the preamplifier's block runs and their lengths, long enough
    # for a discharge current half its value
    variable preampCharges {2000 1.5e-6 8000 2.0e-6 16000 2.5e-6}
}

# Run a command; an "Error" line voids it too, such as a model parameter
# that altermod does not know, and so does an alter that ngspice cuts short
proc sintrim::model::Run {sessionVariable command} {
    upvar 1 $sessionVariable session
    set output [sintrim::session::run session $command]
    foreach line $output {
        if {[regexp {^\s*(Error|ERROR)\y|too many args} $line]} {
            error "ngspice failed on \"$command\": $line"
        }
    }
    return $output
}

proc sintrim::model::Value {sessionVariable expression} {
    upvar 1 $sessionVariable session
    sintrim::session::value session $expression
}

proc sintrim::model::Measure {sessionVariable name text} {
    upvar 1 $sessionVariable session
    sintrim::session::measure session tran $name $text
}

# Start ngspice on a deck, writing data with one scale and vector names
proc sintrim::model::start {deck log} {
    set session [sintrim::session::start $deck $log]
    Run session "set wr_singlescale"
    Run session "set wr_vecnames"
    return $session
}

# Compile the Verilog-A model
proc sintrim::model::compile {source osdi} {
    file delete -force $osdi
    if {[catch {exec openvaf $source -o $osdi 2>@1} message]} {
        error "openvaf failed on $source: $message"
    }
    if {![file isfile $osdi]} {
        error "openvaf wrote no $osdi"
    }
    return $osdi
}

# Deck of some block benches on one header and netlist
proc sintrim::model::block_deck {path title header netlist sections} {
    variable root
    if {![file isfile $netlist]} {
        error "netlist not found: $netlist"
    }
    set blocks [file join $root benches model_blocks.spice]
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    foreach section [concat supplies $sections] {
        puts $channel ".lib \"$blocks\" $section"
    }
    # The header's wire loads name the channel's nets, which float in these
    # benches, so every node gets 1 TOhm to ground.
    puts $channel ".options method=gear rshunt=1e12"
    puts $channel ".end"
    close $channel
}

# Bias block and trim DAC: currents, VBL, REF's drop at codes 0, 8 and 15
# VTH sits 8 mV above VBL, near where the threshold setting puts it.
proc sintrim::model::bias_run {sessionVariable} {
    upvar 1 $sessionVariable session
    Run session op
    set result [dict create vbl [Value session v(vbl)]]
    Run session "alter vtvth dc = [expr {[dict get $result vbl] + 0.008}]"
    foreach {name source sign} {ib_in vbmin 1 ib_cas vbmcas 1 ib_krum vbmkrum 1
            ib_disc vbmdisc 1 ib_dac vbmdac 1} {
        set current [expr {$sign * [Value session i($source)]}]
        if {$current <= 0} {
            error "bias block gives no current on [string toupper $name]: $current A"
        }
        dict set result $name $current
    }

    # step the DAC with the bias block's own IB_DAC
    set dvdd [Value session v(dvdd_source)]
    Run session "alter itdac dc = [dict get $result ib_dac]"
    Run session "alter itdisc dc = [dict get $result ib_disc]"
    set drops {}
    foreach code {0 8 15} {
        foreach bit {0 1 2 3} {
            Run session "alter vttrim$bit dc = [expr {(($code >> $bit) & 1) * $dvdd}]"
        }
        Run session op
        lappend drops [expr {[Value session v(t_vth)] - [Value session v(t_ref)]}]
        if {$code == 8} {
            dict set result i_vth [expr {-[Value session i(vtvth)]}]
        }
    }
    dict set result drops $drops
    dict set result step [expr {([lindex $drops 2] - [lindex $drops 0]) / 15.0}]
    return $result
}

# Preamplifier fed with the bias block's lines, loaded by a discriminator
# REF of the load sits 6 mV above PRE at rest, about a 1000 e- threshold,
# because the discriminator's pair loads PRE less when it is switched hard.
proc sintrim::model::preamp_run {sessionVariable bias folder} {
    upvar 1 $sessionVariable session
    variable preampCharges
    variable injectAt
    foreach {source name} {ipin ib_in ipcas ib_cas ipkrum ib_krum ipdisc ib_disc} {
        Run session "alter $source dc = [dict get $bias $name]"
    }
    Run session "alter vpvbl dc = [dict get $bias vbl]"
    Run session op
    set pre [Value session v(p_pre)]
    set result [dict create pre_rest $pre in_rest [Value session v(p_in)] \
        cinj [sintrim::channel::injection_capacitance session vpinj p_inj vpholdin \
            {cpholdin cpholdpre}]]
    Run session "alter vpref dc = [expr {$pre + 0.006}]"

    # output noise first; a save list would void the noise run
    Run session "alter @vpinj\[acmag\] = 1"
    Run session "noise v(p_pre) vpinj dec 10 1k 1g 1"
    dict set result noise_total [Value session onoise_total]
    Run session "setplot previous"
    set noiseFile [file join $folder preamp_noise.txt]
    Run session "wrdata $noiseFile onoise_spectrum"
    dict set result noise [read_wrdata $noiseFile]
    Run session "alter @vpinj\[acmag\] = 0"

    # pulses at two charges
    Run session "save p_pre"
    foreach {charge stop} $preampCharges {
        set level [sintrim::channel::step_volts $charge [dict get $result cinj]]
        Run session "alter @vpinj\[pulse\] = \[ 0.9 $level $injectAt 2n 2n 1 2 \]"
        Run session "tran 1n $stop"
        set file [file join $folder preamp_$charge.txt]
        Run session "wrdata $file v(p_pre)"
        set trace [read_wrdata $file]
        dict set result trace_$charge [list [dict get $trace time] [dict get $trace v(p_pre)]]
    }
    lassign [dict get $result trace_2000] times values
    dict set result gain [expr {([Peak $times $values] - [Base $times $values]) / 2000.0}]
    return $result
}

proc sintrim::model::Base {times values} {
    variable injectAt
    lindex [resample $times $values [list [expr {$injectAt - 1e-9}]]] 0
}

proc sintrim::model::Peak {times values} {
    tcl::mathfunc::max {*}$values
}

# Discriminator alone: DC trip, then delays on the events and on the
# preamplifier's pulses, PRE resting 1000 e- below the trip
proc sintrim::model::disc_run {sessionVariable ibDisc preamp} {
    upvar 1 $sessionVariable session
    Run session "alter iddisc dc = $ibDisc"
    Run session op
    set ref [Value session v(d_ref)]
    set vdd [Value session v(vdda_source)]

    # trip on a 1 mV/us ramp, as the threshold is set
    set low [expr {$ref - 0.005}]
    set high [expr {$ref + 0.005}]
    Run session "alter @vdpre\[pwl\] = \[ 0 $low 2u $low 12u $high 13u $high \]"
    Run session "tran 50n 12u"
    set crossing [Measure session trip "when v(d_out)=[expr {$vdd / 2}] rise=1 from=2u"]
    set vos [expr {$low + ($crossing - 2e-6) * 1000 - $ref}]

    set stimulus [Stimulus $preamp]
    set delays [EventDelays session d_pre d_out [expr {$ref + $vos}] $vdd $stimulus]
    dict create vos $vos ref $ref vdd $vdd delays $delays stimulus $stimulus
}

# Times from the injection to the trace's end, one a step
proc sintrim::model::TimeGrid {step end} {
    variable injectAt
    set times {}
    for {set index 0} {$injectAt + $index * $step <= $end} {incr index} {
        lappend times [expr {$injectAt + $index * $step}]
    }
    return $times
}

# Rest level and the preamplifier's pulses, base removed, every 5 ns until
# 200 ns after each has fallen below 500 e-, well past OUT's trailing edge;
# ngspice's alter takes a limited count of PWL points.
proc sintrim::model::Stimulus {preamp} {
    variable injectAt
    set rest [expr {1000 * [dict get $preamp gain]}]
    set pulses {}
    foreach charge {2000 16000} {
        lassign [dict get $preamp trace_$charge] times values
        set base [Base $times $values]
        set top [Peak $times $values]
        set samples [TimeGrid 5e-9 [lindex $times end]]
        set shifted {}
        set heights {}
        set peaked 0
        set fallen ""
        foreach time $samples value [resample $times $values $samples] {
            set height [expr {$value - $base}]
            lappend shifted [expr {$time - $injectAt}]
            lappend heights $height
            if {$height >= 0.99 * ($top - $base)} {
                set peaked 1
            } elseif {$peaked && $fallen eq "" && $height < $rest / 2} {
                set fallen $time
            }
            if {$fallen ne "" && $time > $fallen + 200e-9} {
                break
            }
        }
        if {$fallen eq "" || $time <= $fallen + 200e-9} {
            error "the preamplifier's pulse at $charge e- does not fall below 500 e- within the run"
        }
        dict set pulses $charge [list $shifted $heights]
    }
    dict create rest $rest pulses $pulses
}

# Labels of the events and pulses, in their order
proc sintrim::model::event_labels {} {
    variable events
    set labels {}
    foreach event $events {
        lassign $event rise peak
        lappend labels [format "step to %g mV" [expr {$peak * 1e3}]]
    }
    lappend labels "preamp pulse, 2000 e-" "preamp pulse, 16000 e-"
}

# PWL of the events and pulses about a trip level, and their windows
proc sintrim::model::EventWave {trip stimulus} {
    variable events
    set rest [expr {-[dict get $stimulus rest]}]
    set points [list 0 [expr {$trip + $rest}]]
    set start 0.5e-6
    set windows {}
    foreach event $events {
        lassign $event rise peak hold fall
        set top [expr {$start + ($peak - $rest) / $rise * 1e-6}]
        set end [expr {$top + $hold * 1e-9}]
        set bottom [expr {$end + ($peak - $rest) / $fall * 1e-6}]
        foreach time [list $start $top $end $bottom] level [list $rest $peak $peak $rest] {
            lappend points $time [expr {$trip + $level}]
        }
        lappend windows [list $start [expr {$bottom + 0.4e-6}]]
        set start [expr {$bottom + 0.6e-6}]
    }
    dict for {charge pulse} [dict get $stimulus pulses] {
        lassign $pulse times heights
        foreach time $times height $heights {
            lappend points [expr {$start + $time}] [expr {$trip + $rest + $height}]
        }
        set bottom [expr {$start + [lindex $times end]}]
        lappend windows [list $start $bottom]
        set start [expr {$bottom + 0.6e-6}]
    }
    list $points $windows $start
}

# Leading and trailing delay of OUT on each event, in ns
# An edge of OUT that a model misses, while the fit tries parameters, counts
# as a delay of "missing" ns; without it a missing edge is an error.
proc sintrim::model::EventDelays {sessionVariable input output trip vdd stimulus
        {source vdpre} {missing ""}} {
    upvar 1 $sessionVariable session
    lassign [EventWave $trip $stimulus] points windows stop
    Run session "alter @$source\[pwl\] = \[ $points \]"
    Run session "tran 1n $stop"
    set half [expr {$vdd / 2}]
    set delays {}
    set index 0
    foreach window $windows {
        lassign $window from to
        set range "from=$from to=$to"
        set inRise [Measure session in_rise$index "when v($input)=$trip rise=1 $range"]
        set inFall [Measure session in_fall$index "when v($input)=$trip fall=1 $range"]
        foreach edge {rise fall} start [list $inRise $inFall] {
            if {[catch {Measure session out_$edge$index "when v($output)=$half $edge=1 $range"} \
                    crossing]} {
                if {$missing eq ""} {
                    error "OUT has no $edge in event [expr {$index + 1}]: $crossing"
                }
                lappend delays $missing
            } else {
                lappend delays [expr {($crossing - $start) * 1e9}]
            }
        }
        incr index
    }
    return $delays
}

# Model deck of the preamplifier alone, as its block bench drives it
proc sintrim::model::preamp_model_deck {path osdi temperature cinj parameters} {
    set channel [open $path w]
    puts $channel "sintrim preamplifier model"
    puts $channel ".temp $temperature"
    puts $channel "VINJ inj_source 0 pulse(0.9 0.9 100n 2n 2n 1 2)"
    puts $channel "RINJ inj_source inj 1k"
    puts $channel "CINJ in inj $cinj"
    puts $channel "CSENSOR in 0 100f"
    puts $channel "NPRE in pre 0 sintrim_preamp_fit"
    puts $channel ".model sintrim_preamp_fit sintrim_preamp_model [ModelText $parameters]"
    puts $channel ".options method=gear"
    puts $channel ".control"
    puts $channel "pre_osdi $osdi"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# Model deck of the discriminator alone
proc sintrim::model::disc_model_deck {path osdi temperature vdd ref parameters} {
    set channel [open $path w]
    puts $channel "sintrim discriminator model"
    puts $channel ".temp $temperature"
    puts $channel "VDDA vdda 0 $vdd"
    puts $channel "VVTH vth 0 $ref"
    puts $channel "VPRE pre_source 0 pwl(0 $ref 1 $ref)"
    puts $channel "RPRE pre_source pre 1k"
    puts $channel "NDISC pre vth 0 0 0 0 out vdda 0 sintrim_disc_fit"
    puts $channel "COUT out 0 5f"
    puts $channel ".model sintrim_disc_fit sintrim_disc_model [ModelText $parameters]"
    puts $channel ".options method=gear"
    puts $channel ".control"
    puts $channel "pre_osdi $osdi"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

proc sintrim::model::ModelText {parameters} {
    set words {}
    dict for {name value} $parameters {
        lappend words "$name=$value"
    }
    join $words " "
}

proc sintrim::model::SetModel {sessionVariable model parameters} {
    upvar 1 $sessionVariable session
    dict for {name value} $parameters {
        Run session "altermod $model $name=$value"
    }
}

# Pulses of the preamplifier model at the block runs' charges, base removed
proc sintrim::model::ModelPulses {session cinj folder} {
    variable preampCharges
    variable injectAt
    set result {}
    foreach {charge stop} $preampCharges {
        set level [sintrim::channel::step_volts $charge $cinj]
        Run session "alter @vinj\[pulse\] = \[ 0.9 $level $injectAt 2n 2n 1 2 \]"
        Run session "tran 1n $stop"
        set file [file join $folder model_preamp.txt]
        Run session "wrdata $file v(pre)"
        set trace [read_wrdata $file]
        dict set result $charge [list [dict get $trace time] [dict get $trace v(pre)]]
    }
    return $result
}

# Times and values that the preamplifier fit compares: every 10 ns from the
# injection until the pulse has fallen 2 mV below its base, less its base
proc sintrim::model::PulseTargets {times values} {
    variable injectAt
    set base [Base $times $values]
    set top [Peak $times $values]
    set samples [TimeGrid 10e-9 [lindex $times end]]
    set kept {}
    set targets {}
    set past 0
    foreach time $samples value [resample $times $values $samples] {
        set value [expr {$value - $base}]
        if {$value >= 0.99 * ($top - $base)} {
            set past 1
        }
        if {$past && $value < -0.002} {
            break
        }
        lappend kept $time
        lappend targets $value
    }
    list $kept $targets [expr {$top - $base}]
}

# Residuals of the preamplifier model against the block's pulses
# Each sample's error is taken over its own height plus a tenth of the pulse's,
# so that the samples near a threshold, where ToT is decided, count most.
proc sintrim::model::PreampResiduals {context values} {
    set session [dict get $context session]
    set parameters [dict create]
    foreach name [dict get $context names] value $values {
        dict set parameters $name $value
    }
    SetModel session sintrim_preamp_fit $parameters
    set pulses [ModelPulses $session [dict get $context cinj] [dict get $context folder]]
    set residuals {}
    dict for {charge target} [dict get $context targets] {
        lassign $target times values height
        lassign [dict get $pulses $charge] modelTimes modelValues
        set base [Base $modelTimes $modelValues]
        foreach model [resample $modelTimes $modelValues $times] value $values {
            lappend residuals [expr {($model - $base - $value) / (abs($value) + 0.1 * $height)}]
        }

        # The peak at 2000 e- sets the gain, and so the threshold in mV, so it
        # weighs as ten samples.
        if {$charge == 2000} {
            set peak [expr {[Peak $modelTimes $modelValues] - $base}]
            lappend residuals [expr {10 * ($peak / $height - 1)}]
        }
    }
    return $residuals
}

# Fit the preamplifier model to the block's pulses
proc sintrim::model::fit_preamp {osdi temperature block bias folder} {
    variable preampCharges
    variable preampFitted
    variable preampFixed
    set cinj [dict get $block cinj]
    set fixed [dict merge $preampFixed [dict create vbl [dict get $bias vbl] \
        vin_rest [dict get $block in_rest] \
        vos_krum [expr {[dict get $block pre_rest] - [dict get $bias vbl]}]]]
    set deck [file join $folder preamp_model.sp]
    preamp_model_deck $deck $osdi $temperature $cinj [dict merge $fixed $preampFitted]
    set session [start $deck [file join $folder preamp_model.log]]

    set targets [dict create]
    foreach {charge stop} $preampCharges {
        dict set targets $charge [PulseTargets {*}[dict get $block trace_$charge]]
    }
    set context [dict create session $session cinj $cinj folder $folder \
        names [dict keys $preampFitted] targets $targets]
    set fit [levenberg_marquardt [list ::sintrim::model::PreampResiduals $context] \
        [dict values $preampFitted] -iterations 15 -tolerance 1e-3]
    set parameters $fixed
    foreach name [dict keys $preampFitted] value [dict get $fit parameters] {
        dict set parameters $name $value
    }
    SetModel session sintrim_preamp_fit $parameters

    # the model's gain as the block's is taken
    set pulses [ModelPulses $session $cinj $folder]
    lassign [dict get $pulses 2000] times values
    set gain [expr {([Peak $times $values] - [Base $times $values]) / 2000.0}]
    set count [llength [PreampResiduals $context [dict get $fit parameters]]]
    set noise [FitNoise session $block $folder]
    sintrim::session::stop session
    dict create parameters [dict merge $parameters [dict get $noise parameters]] gain $gain \
        rms_pct [expr {sqrt([dict get $fit cost] / $count) * 100}] \
        iterations [dict get $fit iterations] noise_total [dict get $noise total]
}

# Noise of the model: the block's PRE spectrum as a sum of the three sources'
# spectra, each from a run with that source alone at its unit density. Every
# point weighs as its share of the integrated noise, power times frequency on
# the logarithmic grid, so that the band that sets ENC is matched.
proc sintrim::model::FitNoise {sessionVariable block folder} {
    upvar 1 $sessionVariable session
    variable noiseUnits
    set frequencies [dict get [dict get $block noise] frequency]
    set blockSpectrum [dict get [dict get $block noise] onoise_spectrum]
    set target {}
    foreach frequency $frequencies density $blockSpectrum {
        lappend target [expr {$density ** 2 * $frequency}]
    }
    set scale [tcl::mathfunc::max {*}$target]
    if {$scale <= 0} {
        error "the block's noise is zero"
    }
    set target [lmap value $target {expr {$value / $scale}}]
    Run session "alter @vinj\[acmag\] = 1"
    set columns {}
    dict for {name unit} $noiseUnits {
        set alone [dict map {other value} $noiseUnits {expr {$other eq $name ? $value : 0}}]
        SetModel session sintrim_preamp_fit $alone
        set spectrum [ModelNoise session $folder]
        if {[llength $spectrum] != [llength $blockSpectrum]} {
            error "the model's noise has [llength $spectrum] points, the block's [llength $blockSpectrum]"
        }
        set column {}
        foreach frequency $frequencies density $spectrum {
            lappend column [expr {$density ** 2 * $frequency / $scale}]
        }
        lappend columns $column
    }
    set weights [nonnegative_least_squares $columns $target]
    set parameters [dict create]
    foreach name [dict keys $noiseUnits] weight $weights {
        dict set parameters $name [expr {sqrt($weight) * [dict get $noiseUnits $name]}]
    }
    SetModel session sintrim_preamp_fit $parameters
    ModelNoise session $folder
    set total [Value session onoise_total]
    Run session "alter @vinj\[acmag\] = 0"
    dict create parameters $parameters total $total
}

# Output noise density of the model at PRE; leaves the integrated plot current
proc sintrim::model::ModelNoise {sessionVariable folder} {
    upvar 1 $sessionVariable session
    Run session "noise v(pre) vinj dec 10 1k 1g 1"
    Run session "setplot previous"
    set file [file join $folder model_noise.txt]
    Run session "wrdata $file onoise_spectrum"
    Run session "setplot next"
    dict get [read_wrdata $file] onoise_spectrum
}

# Residuals of the discriminator model's delays, in units of 10 ns
# The preamplifier's pulses, the last four delays, decide ToT, so they weigh
# three times as much as the steps, and what the discriminator adds to ToT on
# each pulse, trailing less leading delay, weighs five times.
proc sintrim::model::DiscResiduals {context values} {
    set session [dict get $context session]
    set parameters [dict create]
    foreach name [dict get $context names] value $values {
        dict set parameters $name $value
    }
    SetModel session sintrim_disc_fit $parameters
    set delays [EventDelays session pre out [dict get $context trip] [dict get $context vdd] \
        [dict get $context stimulus] vpre 1000.0]
    set residuals {}
    set first [expr {[llength $delays] - 4}]
    set index 0
    foreach model $delays block [dict get $context delays] {
        set weight [expr {$index >= $first ? 3.0 : 1.0}]
        lappend residuals [expr {$weight * ($model - $block) / 10.0}]
        incr index
    }
    set blockDelays [dict get $context delays]
    foreach lead {0 2} {
        set at [expr {$first + $lead}]
        set modelAdded [expr {[lindex $delays $at+1] - [lindex $delays $at]}]
        set blockAdded [expr {[lindex $blockDelays $at+1] - [lindex $blockDelays $at]}]
        lappend residuals [expr {5.0 * ($modelAdded - $blockAdded) / 10.0}]
    }
    return $residuals
}

# Fit the discriminator model to the block's delays
proc sintrim::model::fit_disc {osdi temperature block step folder} {
    variable discFitted
    variable discLower
    variable discUpper
    set ref [dict get $block ref]
    set fixed [dict create vos [dict get $block vos] step $step]
    set deck [file join $folder disc_model.sp]
    set vdd [dict get $block vdd]
    disc_model_deck $deck $osdi $temperature $vdd $ref [dict merge $fixed $discFitted]
    set session [start $deck [file join $folder disc_model.log]]
    set context [dict create session $session names [dict keys $discFitted] \
        trip [expr {$ref + [dict get $block vos]}] vdd $vdd stimulus [dict get $block stimulus] \
        delays [dict get $block delays]]
    set fit [levenberg_marquardt [list ::sintrim::model::DiscResiduals $context] \
        [dict values $discFitted] -iterations 15 -tolerance 1e-3 \
        -lower $discLower -upper $discUpper]
    set parameters $fixed
    foreach name [dict keys $discFitted] value [dict get $fit parameters] {
        dict set parameters $name $value
    }
    SetModel session sintrim_disc_fit $parameters
    set delays [EventDelays session pre out [dict get $context trip] $vdd \
        [dict get $block stimulus] vpre]
    sintrim::session::stop session
    dict create parameters $parameters delays $delays iterations [dict get $fit iterations]
}

# Deck of the model channel in its testbench, on the kit's header for Cinj and
# the flip-flops; the model's INJ reaches IN through the drawn MIM alone
proc sintrim::model::channel_model_deck {path osdi header netlist preamp disc} {
    variable root
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    lassign [sintrim::channel::injection_mim $text] width length
    set channel [open $path w]
    puts $channel "sintrim channel model"
    puts $channel ".include \"$header\""
    puts $channel ".include \"[file join $root benches model_env.spice]\""
    puts $channel ".include \"[file join $root model sintrim_channel_model.spice]\""
    puts $channel "XCINJ in inj sky130_fd_pr__cap_mim_m3_1 w=$width l=$length"
    puts $channel ".model sintrim_preamp_fit sintrim_preamp_model [ModelText $preamp]"
    puts $channel ".model sintrim_disc_fit sintrim_disc_model [ModelText $disc]"
    puts $channel ".options method=gear rshunt=1e12"
    puts $channel ".control"
    puts $channel "pre_osdi $osdi"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# Threshold at 1000 e- as the tot bench sets it: VTH's trip on a 1 mV/us
# ramp from 30 mV above PRE to 15 mV below, the pulsed gain at 2000 e- with
# VTH 8 mV above the trip, and VTH 1000 e- of that gain above the trip
proc sintrim::model::set_threshold {sessionVariable pre} {
    upvar 1 $sessionVariable session
    variable injectAt
    set rest [sintrim::channel::rest session $pre]
    set vdd [dict get $rest vdd]
    set cinj [dict get $rest cinj]
    set rest [dict get $rest pre]
    set high [expr {$rest + 0.03}]
    set low [expr {$rest - 0.015}]
    Run session "alter @vinj\[pulse\] = \[ 0.9 0.9 $injectAt 2n 2n 1 2 \]"
    Run session "alter @vvth\[pwl\] = \[ 0 $high 2u $high 47u $low 1 $low \]"
    Run session "tran 50n 47u"
    set crossing [Measure session trip_time "when v(out)=[expr {$vdd / 2}] rise=1 from=2u"]
    set trip [expr {$high - ($crossing - 2e-6) * 1000}]

    set near [expr {$trip + 0.008}]
    Run session "alter @vvth\[pwl\] = \[ 0 $near 1 $near \]"
    set level [sintrim::channel::step_volts 2000 $cinj]
    Run session "alter @vinj\[pulse\] = \[ 0.9 $level $injectAt 2n 2n 1 2 \]"
    Run session "tran 0.5n 1.2u"
    set base [Measure session pre_base "find v($pre) at=[expr {$injectAt - 1e-9}]"]
    set top [Measure session pre_peak "max v($pre) from=$injectAt to=1.2u"]
    set gain [expr {($top - $base) / 2000.0}]
    set vth [expr {$trip + 1000 * $gain}]
    Run session "alter @vvth\[pwl\] = \[ 0 $vth 1 $vth \]"
    dict create vdd $vdd cinj $cinj pre_rest $rest trip $trip gain $gain vth $vth
}

# OUT's width after an injection, in s; OUT must rise and fall within the run
# A step of 1 ns places OUT's edges to a small part of a nanosecond and lets
# the runs last long enough for a discharge current half its value.
proc sintrim::model::tot {sessionVariable setting electrons stop} {
    upvar 1 $sessionVariable session
    variable injectAt
    set level [sintrim::channel::step_volts $electrons [dict get $setting cinj]]
    Run session "alter @vinj\[pulse\] = \[ 0.9 $level $injectAt 2n 2n 1 2 \]"
    Run session "tran 1n $stop"
    set half [expr {[dict get $setting vdd] / 2}]
    set rise [Measure session out_rise "when v(out)=$half rise=1 from=$injectAt"]
    set fall [Measure session out_fall "when v(out)=$half fall=1 from=$rise"]
    expr {$fall - $rise}
}

# Block runs at this corner and the model fitted to them
proc sintrim::model::fit_channel {folder header netlist temperature root} {
    set osdi [sintrim::model::compile [file join $root model sintrim_channel.va] \
        [file join $folder sintrim_channel.osdi]]

    # bias block and trim DAC
    sintrim::model::progress "bias block and trim DAC"
    set deck [file join $folder bias.sp]
    sintrim::model::block_deck $deck "sintrim bias block and trim DAC" $header $netlist bias
    set session [sintrim::model::start $deck [file join $folder bias.log]]
    set bias [sintrim::model::bias_run session]
    sintrim::session::stop session

    # preamplifier
    sintrim::model::progress "preamplifier: noise, 2000, 8000 and 16000 e-"
    set deck [file join $folder preamp.sp]
    sintrim::model::block_deck $deck "sintrim preamplifier" $header $netlist preamp
    set session [sintrim::model::start $deck [file join $folder preamp.log]]
    set preamp [sintrim::model::preamp_run session $bias $folder]
    sintrim::session::stop session

    # discriminator
    sintrim::model::progress "discriminator: trip and delays"
    set deck [file join $folder disc.sp]
    sintrim::model::block_deck $deck "sintrim discriminator" $header $netlist disc
    set session [sintrim::model::start $deck [file join $folder disc.log]]
    set disc [sintrim::model::disc_run session [dict get $bias ib_disc] $preamp]
    sintrim::session::stop session

    # fit the model
    sintrim::model::progress "fitting the preamplifier"
    set preampFit [sintrim::model::fit_preamp $osdi $temperature $preamp $bias $folder]
    sintrim::model::progress "fitting the discriminator"
    set discFit [sintrim::model::fit_disc $osdi $temperature $disc [dict get $bias step] $folder]
    set preampParameters [dict get $preampFit parameters]
    set discParameters [dict merge [dict get $discFit parameters] \
        [dict create ivth [dict get $bias i_vth]]]

    dict create osdi $osdi bias $bias preamp $preamp disc $disc preampFit $preampFit \
        discFit $discFit preampParameters $preampParameters discParameters $discParameters
}

proc sintrim::model::progress {text} {
    variable started
    puts [format "%5.1f s  %s" [expr {([clock milliseconds] - $started) / 1000.0}] $text]
}
