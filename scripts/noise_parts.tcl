# Noise contributors by device

package require Tcl 8.6

namespace eval sintrim::noise {
    namespace export read_totals device_totals device_path read_netlist device_of contributors
}

# Integrated output noise of every source

# ngspice's "print all" on the plot that noise leaves with points per summary,
# one "name = value" line a vector; only the onoise_total vectors are kept
proc sintrim::noise::read_totals {path} {
    if {![file isfile $path]} {
        error "noise totals not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set totals [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        # nan and inf, which Tcl reads as doubles, are refused too
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![regexp {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path line $number is not \"name = value\": \"$line\""
        }
        if {[string match onoise_total* $name]} {
            dict set totals $name $value
        }
    }
    if {![dict exists $totals onoise_total]} {
        error "$path holds no onoise_total"
    }
    return $totals
}

# Each source's own total, its parts (.id, .1overf, _thermal and the like) left out
# The squares of the sources' totals must add up to onoise_total's square.
proc sintrim::noise::device_totals {totals {tolerance 0.01}} {
    set total [dict get $totals onoise_total]
    if {$total <= 0} {
        error "onoise_total must be positive, got $total"
    }
    set names [dict create]
    dict for {name value} $totals {
        if {$name ne "onoise_total"} {
            if {![regexp {^onoise_total[._](.+)$} $name -> device]} {
                error "unexpected noise vector $name"
            }
            dict set names $name $device
        }
    }

    # drop every name that is another name plus one last suffix
    set devices [dict create]
    set power 0.0
    dict for {name device} $names {
        set lastDot [string last . $name]
        set part 0
        for {set index [string length $name]} {$index >= $lastDot && $index > 0} {incr index -1} {
            set character [string index $name $index]
            if {($character eq "." || $character eq "_")
                    && [dict exists $names [string range $name 0 [expr {$index - 1}]]]} {
                set part 1
                break
            }
        }
        if {!$part} {
            set value [dict get $totals $name]
            dict set devices $device $value
            set power [expr {$power + $value * $value}]
        }
    }
    if {[dict size $devices] == 0} {
        error "no noise source beside onoise_total"
    }
    set sum [expr {sqrt($power)}]
    if {abs($sum - $total) > $tolerance * $total} {
        error [format "the sources add up to %.6g V, not to onoise_total %.6g V" $sum $total]
    }
    return $devices
}

# Instance path of a source: m.xch.xpre.x44.msky130_fd_pr__nfet_01v8 gives
# xch xpre x44 msky130_fd_pr__nfet_01v8; ngspice puts the device letter first
# on a source inside a subcircuit
proc sintrim::noise::device_path {device} {
    set parts [split [string tolower $device] .]
    if {[llength $parts] > 1 && [string length [lindex $parts 0]] == 1} {
        set parts [lrange $parts 1 end]
    }
    if {[lsearch -exact $parts ""] >= 0} {
        error "malformed device name \"$device\""
    }
    return $parts
}

# Netlist of a run

# Subcircuits and the top level ("") with their instances, following .include
# files except those under the skipped folders (the kit's models and cells)
proc sintrim::noise::read_netlist {path {skip {}}} {
    set netlist [dict create "" [dict create]]
    set order 0
    ReadFile $path $skip netlist order 1
    return $netlist
}

proc sintrim::noise::ReadFile {path skip netlistVariable orderVariable {title 0}} {
    upvar 1 $netlistVariable netlist $orderVariable order
    if {![file isfile $path]} {
        error "netlist not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set folder [file dirname [file normalize $path]]

    # join continuation lines, drop the title, comments and control blocks
    set lines {}
    set all [split $text \n]
    if {$title} {
        set all [lrange $all 1 end]
    }
    foreach line $all {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set scope ""
    set control 0
    foreach line $lines {
        regsub {\s(\$|;).*$} $line {} line
        set lower [string tolower $line]
        set words [regexp -all -inline {\S+} $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {$control} {
            set control [expr {$lower ne ".endc"}]
            continue
        }
        switch -glob -- $lower {
            .control* {
                set control 1
            }
            .include* - .inc* {
                set target [string trim [lindex $words 1] {"'}]
                set target [file normalize [file join $folder $target]]
                if {![Skipped $target $skip]} {
                    ReadFile $target $skip netlist order
                }
            }
            .lib* {
                set target [file normalize [file join $folder [string trim [lindex $words 1] {"'}]]]
                if {![Skipped $target $skip]} {
                    error "$path: a .lib outside the kit is not read: $line"
                }
            }
            .subckt* {
                set scope [string tolower [lindex $words 1]]
                if {$scope eq ""} {
                    error "$path: unnamed subcircuit: $line"
                }
                if {[dict exists $netlist $scope]} {
                    # ngspice keeps the first definition
                    set scope "#ignored"
                } else {
                    dict set netlist $scope [dict create]
                }
            }
            .ends* {
                set scope ""
            }
            .* {
            }
            default {
                if {$scope ne "#ignored"} {
                    set instance [Instance $words]
                    dict set instance order [incr order]
                    dict set netlist $scope [string tolower [lindex $words 0]] $instance
                }
            }
        }
    }
}

proc sintrim::noise::Skipped {path skip} {
    foreach root $skip {
        set root [file normalize $root]
        if {$path eq $root || [string first "$root/" $path] == 0} {
            return 1
        }
    }
    return 0
}

# Kind (first letter), type (subcircuit or model), nodes, parameters and value of an element
proc sintrim::noise::Instance {words} {
    set name [lindex $words 0]
    set kind [string tolower [string index $name 0]]
    set positional {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[string tolower $word] eq "params:"} {
            continue
        }
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters] == 0} {
            lappend positional $word
        }
    }
    set type ""
    set value ""
    switch -- $kind {
        x {
            set type [lindex $positional end]
            set nodes [lrange $positional 0 end-1]
        }
        m {
            set type [lindex $positional 4]
            set nodes [lrange $positional 0 3]
        }
        r - c - l {
            set nodes [lrange $positional 0 1]
            set value [lindex $positional 2]
        }
        default {
            set nodes $positional
        }
    }
    if {[llength $nodes] == 0} {
        error "element without nodes: [join $words]"
    }
    dict create name [string tolower $name] kind $kind type $type nodes $nodes \
        parameters $parameters value $value
}

# The drawn device behind a noise source: the deepest instance that the netlist
# holds, with its block (the instance above it) and a key that is the same for
# every finger of one device
proc sintrim::noise::device_of {netlist device} {
    set scope ""
    set parents {}
    set leaf {}
    foreach part [device_path $device] {
        if {![dict exists $netlist $scope $part]} {
            set where [expr {$scope eq "" ? "the top level" : "subcircuit $scope"}]
            error "noise source $device: no instance $part in $where"
        }
        set instance [dict get $netlist $scope $part]
        set type [string tolower [dict get $instance type]]
        if {[dict get $instance kind] eq "x" && [dict exists $netlist $type]} {
            lappend parents $part
            set scope $type
            continue
        }
        set leaf $instance
        break
    }
    if {$leaf eq ""} {
        error "noise source $device names a subcircuit, not a device"
    }

    set kind [dict get $leaf kind]
    set type [string tolower [dict get $leaf type]]
    set nodes [string toupper [dict get $leaf nodes]]
    set parameters [dict get $leaf parameters]
    set block [expr {[llength $parents] ? [lindex $parents end] : ""}]
    if {$block eq "" && $kind in {x m}} {
        set block [dict get $leaf name]
    }
    set mos [expr {$kind eq "m" || ($kind eq "x" && [string match *fet* $type])}]

    # fingers differ in width only, and in which end is the drain; an end on the
    # bulk's net is shown as the source
    if {$mos} {
        lassign $nodes drain gate source bulk
        if {$drain eq $bulk && $source ne $bulk} {
            lassign [list $source $drain] drain source
        }
        set shown [list $drain $gate $source]
        set terminals [list [lsort [list $drain $source]] $gate $bulk]
    } else {
        set shown $nodes
        set terminals [lsort $nodes]
    }
    set length ""
    if {[dict exists $parameters l]} {
        set length [format %g [Number [dict get $parameters l] [dict get $leaf name]]]
    }
    if {$kind in {x m}} {
        set others [dict remove $parameters w l m mult nf ad as pd ps]
        set key [list [join $parents .] $type $length [lsort -stride 2 $others] $terminals]
        set name [regsub {^.*__} $type {}]
    } else {
        set key [list [join $parents .] [dict get $leaf name]]
        set name [string trim "[dict get $leaf name] [dict get $leaf value]"]
    }
    dict create key $key block $block name $name nets $shown width [Width $leaf] \
        length $length order [dict get $leaf order]
}

# Drawn width of an instance, its multiplier included; empty where it has none
proc sintrim::noise::Width {instance} {
    set parameters [dict get $instance parameters]
    if {![dict exists $parameters w]} {
        return ""
    }
    set copies 1
    foreach key {m mult} {
        if {[dict exists $parameters $key]} {
            set copies [Number [dict get $parameters $key] [dict get $instance name]]
        }
    }
    expr {[Number [dict get $parameters w] [dict get $instance name]] * $copies}
}

# A netlist number with its scale suffix (420000u is 0.42)
proc sintrim::noise::Number {text instance} {
    set factors {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} \
            $text -> mantissa suffix]} {
        set factor [expr {$suffix eq "" ? 1.0 : [dict get $factors [string tolower $suffix]]}]
        return [expr {$mantissa * $factor}]
    }
    error "instance $instance: \"$text\" is not a number"
}

# Devices by their share of onoise_total's power, largest first, as
# {label share_pct} pairs; fingers of one device add up
proc sintrim::noise::contributors {totals netlist} {
    set total [dict get $totals onoise_total]
    set groups [dict create]
    dict for {device value} [device_totals $totals] {
        set info [device_of $netlist $device]
        set key [dict get $info key]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict merge $info [dict create power 0.0 widths {}]]
        }
        set group [dict get $groups $key]
        dict set group power [expr {[dict get $group power] + $value * $value}]
        if {[dict get $info width] ne ""} {
            dict set group widths [dict get $info order] [dict get $info width]
        }

        # show the nets as the first finger in the netlist has them
        if {[dict get $info order] < [dict get $group order]} {
            dict set group nets [dict get $info nets]
            dict set group order [dict get $info order]
        }
        dict set groups $key $group
    }

    set rows {}
    dict for {key group} $groups {
        set label [dict get $group block]
        lappend label [dict get $group name]
        if {[dict size [dict get $group widths]] > 0} {
            set width 0.0
            foreach value [dict values [dict get $group widths]] {
                set width [expr {$width + $value}]
            }
            lappend label [format w=%g $width]
        }
        if {[dict get $group length] ne ""} {
            lappend label l=[dict get $group length]
        }
        set label [string trim [join [concat $label [dict get $group nets]]]]
        lappend rows [list $label [expr {100.0 * [dict get $group power] / ($total * $total)}]]
    }
    lsort -decreasing -real -index 1 [lsort -index 0 $rows]
}
