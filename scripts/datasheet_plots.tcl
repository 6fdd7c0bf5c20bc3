# Datasheet curves from a sign-off run

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval sintrim::plots {
    namespace import ::sintrim::measure::sigma
    variable corners {tt ss_cold ff_hot}
    variable colours {tt "#1f77b4" ss_cold "#2ca02c" ff_hot "#d62728"}
}

# Last value printed as "name = number" in a log
proc sintrim::plots::log_figure {path name} {
    if {![file isfile $path]} {
        error "log not found: $path"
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
        error "$path gives no number for $name"
    }
    return $value
}

# One figure of every mismatch sample of a command bench at a corner, by sample number
proc sintrim::plots::sample_figures {benchFolder corner name} {
    set folders [glob -nocomplain -types d -directory $benchFolder ${corner}_sample_*]
    if {[llength $folders] == 0} {
        error "no samples of $corner in $benchFolder"
    }
    set numbered {}
    foreach folder $folders {
        if {![regexp {_sample_(\d+)$} $folder -> number]} {
            error "unexpected sample folder $folder"
        }
        lappend numbered [list $number $folder]
    }
    set values {}
    foreach entry [lsort -integer -index 0 $numbered] {
        lappend values [log_figure [file join [lindex $entry 1] command.log] $name]
    }
    return $values
}

proc sintrim::plots::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sintrim::plots::Gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }
    exec gnuplot $script 2>@1
}

# Histograms of the thresholds before and after trim, every corner
proc sintrim::plots::thresholds {runFolder work png label} {
    variable corners
    variable colours
    set plots {}
    foreach {figure title binWidth panel} {
        thr_untrimmed_e "before trim" 100 1
        thr_trimmed_e "after trim" 20 2
    } {
        set lines {}
        foreach corner $corners {
            set values [sample_figures [file join $runFolder spec trim] $corner $figure]
            set data [file join $work ${figure}_$corner.txt]
            Write $data "[join $values \n]\n"
            puts [format "thresholds: %s %s, %d samples, sigma %.1f e-" \
                $corner $title [llength $values] [sigma $values]]
            lappend lines [format {'%1$s' using (bin($1,%2$d)):(1) smooth frequency with boxes fs transparent solid 0.3 border lc rgb '%3$s' fillcolor rgb '%3$s' title '%4$s, sigma %5$.1f e-'} \
                $data $binWidth [dict get $colours $corner] $corner [sigma $values]]
        }
        lappend plots [format "set title 'Threshold at 1000 e-, %s'\nset boxwidth %g absolute\nplot %s" \
            $title [expr {0.9 * $binWidth}] [join $lines ", "]]
    }
    set script [file join $work thresholds.gp]
    Write $script [format {set terminal pngcairo size 900,420 font ",9"
set output '%s'
set termoption noenhanced
set multiplot layout 1,2 title '%s'
bin(x, width) = width * floor(x / width) + width / 2.0
set yrange [0:*]
set xlabel 'threshold (e-)'
set ylabel 'samples'
set key below
%s
unset multiplot
} $png $label [join $plots \n]]
    Gnuplot $script
}

# Output noise density at PRE, every corner
proc sintrim::plots::noise {runFolder work png label} {
    variable corners
    variable colours
    set lines {}
    foreach corner $corners {
        set folder [file join $runFolder spec noise $corner]
        set data [file join $folder noise.txt]
        if {![file isfile $data]} {
            error "no noise spectrum at $corner: $data"
        }
        set enc [log_figure [file join $folder post.log] enc_e]
        puts [format "noise: %s, ENC %.1f e-" $corner $enc]
        lappend lines [format {'%s' using 1:($2*1e9) every ::1 with lines lw 2 lc rgb '%s' title '%s, ENC %.1f e-'} \
            $data [dict get $colours $corner] $corner $enc]
    }
    set script [file join $work noise.gp]
    Write $script [format {set terminal pngcairo size 640,400 font ",9"
set output '%s'
set termoption noenhanced
set title "Output noise at PRE, 100 fF sensor\n%s"
set logscale xy
set xrange [1e3:1e9]
set format x '%%.0e'
set xlabel 'frequency (Hz)'
set ylabel 'noise density (nV/sqrt(Hz))'
set grid
plot %s
} $png $label [join $lines ", "]]
    Gnuplot $script
}

# ToT against charge on the transistors and on the model, every corner
proc sintrim::plots::tot {runFolder work png label} {
    variable corners
    variable colours
    set lines {}
    foreach corner $corners {
        set log [file join $runFolder spec model $corner command.log]
        set rows {}
        foreach charge {2 4 8 16} {
            lappend rows [format "%d %s %s" [expr {$charge * 1000}] \
                [log_figure $log tot_${charge}k_transistors_ns] [log_figure $log tot_${charge}k_model_ns]]
        }
        set data [file join $work tot_$corner.txt]
        Write $data "[join $rows \n]\n"
        puts "tot: $corner, [llength $rows] charges"
        set colour [dict get $colours $corner]
        lappend lines [format {'%s' using 1:2 with linespoints pt 7 lw 2 lc rgb '%s' title '%s, transistors'} \
            $data $colour $corner]
        lappend lines [format {'%s' using 1:3 with linespoints pt 6 dt 2 lw 2 lc rgb '%s' title '%s, model'} \
            $data $colour $corner]
    }
    set script [file join $work tot.gp]
    Write $script [format {set terminal pngcairo size 640,400 font ",9"
set output '%s'
set termoption noenhanced
set title "ToT at a 1000 e- threshold, default Ikrum\n%s"
set xlabel 'injected charge (e-)'
set ylabel 'ToT at OUT (ns)'
set key bottom right
set grid
plot %s
} $png $label [join $lines ", "]]
    Gnuplot $script
}

proc sintrim::plots::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh datasheet_plots.tcl RUN_FOLDER DOC_FOLDER LABEL"
    }
    lassign $arguments runFolder docFolder label
    if {![file isdirectory [file join $runFolder spec]]} {
        error "$runFolder holds no sign-off run"
    }
    set work [file join [file dirname [file normalize $docFolder]] build plots]
    file mkdir $work
    puts "plots from $runFolder into $docFolder ($label)"
    thresholds $runFolder $work [file join $docFolder datasheet_thresholds.png] $label
    noise $runFolder $work [file join $docFolder datasheet_noise.png] $label
    tot $runFolder $work [file join $docFolder datasheet_tot.png] $label
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sintrim::plots::main $argv} message]} {
        puts stderr "datasheet_plots: $message"
        exit 1
    }
}
