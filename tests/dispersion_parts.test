# Dispersion part tests

package require Tcl 8.6
package require tcltest
namespace import tcltest::*
if {[info exists ::argv]} {
    configure -verbose {pass skip body error} {*}$::argv
}

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts dispersion_parts.tcl]
source $script
namespace import sintrim::dispersion::*

set scratch [file join [temporaryDirectory] dispersion_parts_[pid]]
file mkdir $scratch

proc Write {lines} {
    set path [file join $::scratch values.csv]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# A run's values with the three parts at each corner, in signoff's form
proc Run {{corners {tt ss_cold ff_hot}} {extra {}}} {
    set lines [list "row,where,value,unit,netlist" \
        {dispersion_trimmed,"tt, sigma of 30 samples",51.5,e-,configured} \
        {enc,ss_cold,150.2,e-,configured}]
    set values {tt {30 40 0} ss_cold {48 14 2} ff_hot {40 9 12}}
    foreach corner $corners {
        foreach part {quantisation pulsed gain} value [dict get $values $corner] {
            lappend lines "dispersion_part_$part,\"$corner, sigma of 30 samples\",$value,e-,configured"
        }
    }
    Write [concat $lines $extra]
}

# Reading the values

test read_values-1.1 {quoted fields keep their commas} -body {
    lindex [read_values [Run]] 0
} -result {row dispersion_trimmed where {tt, sigma of 30 samples} value 51.5}

test read_values-2.1 {a missing file is an error} -body {
    read_values [file join $scratch none.csv]
} -returnCodes error -match glob -result {*not found*}

test read_values-2.2 {a header without the value column is an error} -body {
    read_values [Write {"row,where,unit" "enc,tt,e-"}]
} -returnCodes error -match glob -result {*no column "value"*}

test read_values-2.3 {a short line is an error} -body {
    read_values [Write {"row,where,value,unit,netlist" "enc,tt,150.2"}]
} -returnCodes error -match glob -result {*line 2 has 3 fields*}

test read_values-2.4 {an unclosed quote is an error} -body {
    read_values [Write {"row,where,value,unit,netlist" {enc,"tt,150.2,e-,configured}}]
} -returnCodes error -match glob -result {*unclosed quote*}

test read_values-2.5 {an empty file is an error} -body {
    read_values [Write {}]
} -returnCodes error -match glob -result {*no column "row"*}

# Parts and their sum

test part_sigmas-1.1 {each corner's three parts, other rows left out} -body {
    dict get [part_sigmas [read_values [Run]]] ss_cold
} -result {quantisation 48 pulsed 14 gain 2}

test part_sigmas-2.1 {a missing corner is an error} -body {
    part_sigmas [read_values [Run {tt ff_hot}]]
} -returnCodes error -match glob -result {*no dispersion_part_quantisation at ss_cold*}

test part_sigmas-1.2 {the corners asked for are enough} -body {
    dict keys [part_sigmas [read_values [Run {tt}]] {tt}]
} -result tt

test part_sigmas-2.2 {a value that is no number is an error} -body {
    part_sigmas [read_values [Run {tt ss_cold ff_hot} \
        {{dispersion_part_gain,"tt, sigma of 30 samples",,e-,configured}}]]
} -returnCodes error -match glob -result {*is not a sigma*}

test part_sigmas-2.3 {a row twice at one corner is an error} -body {
    part_sigmas [read_values [Run {tt ss_cold ff_hot} \
        {{dispersion_part_gain,"tt, sigma of 30 samples",3,e-,configured}}]]
} -returnCodes error -match glob -result {*twice at tt*}

test part_sigmas-2.4 {a place without its sample count is an error} -body {
    part_sigmas [read_values [Write {"row,where,value,unit,netlist" \
        "dispersion_part_gain,tt,3,e-,configured"}]] {}
} -returnCodes error -match glob -result {*names no corner*}

test quadrature-1.1 {a 3-4-5 triangle} -body {
    list [quadrature {3 4}] [quadrature {4 3 0}] [quadrature {}]
} -result {5.0 5.0 0.0}

test report-1.1 {sums over and within the budget, in both orders} -body {
    report [part_sigmas [read_values [Run]]]
} -result {{tt: quantisation 30.0, pulsed 40.0, gain 0.0 e- rms, sum in quadrature 50.0 e-, over the 47 e- budget} {ss_cold: quantisation 48.0, pulsed 14.0, gain 2.0 e- rms, sum in quadrature 50.0 e-, over the 47 e- budget} {ff_hot: quantisation 40.0, pulsed 9.0, gain 12.0 e- rms, sum in quadrature 42.7 e-, within the 47 e- budget}}

# Command line

test main-1.1 {prints every corner and exits 0 over the budget} -body {
    exec tclsh $script [Run]
} -match glob -result {dispersion parts from *values.csv
tt: * over the 47 e- budget
ss_cold: *
ff_hot: * within the 47 e- budget}

test main-2.1 {exits 1 on a missing corner} -body {
    list [catch {exec tclsh $script [Run {tt ss_cold}]} message] [string match {*no dispersion_part_* at ff_hot*} $message]
} -result {1 1}

test main-2.2 {exits 1 on a missing file} -body {
    list [catch {exec tclsh $script [file join $scratch none.csv]} message] [string match {*not found*} $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
