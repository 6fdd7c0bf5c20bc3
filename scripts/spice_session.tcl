# ngspice session over a pipe

package require Tcl 8.6
package provide sintrim::session 1.0

namespace eval sintrim::session {
    variable marker sintrim_session_synchronised

    # Lines that void a run
    variable failures {
        {^\s*(Error|ERROR|Fatal|FATAL)\y(?!\s*=)}
        {^\s*error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {interrupted due to error}
        {no such vector}
        {failed!}
        {too many args}
    }
}

# Start ngspice in pipe mode on a deck
proc sintrim::session::start {deck {log ""}} {
    variable marker
    if {![file isfile $deck]} {
        error "deck not found: $deck"
    }
    set channel [open [list |ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    set session [dict create channel $channel log ""]
    if {$log ne ""} {
        dict set session log [open $log w]
    }
    puts $channel "set sync_word = $marker"
    set session [Exchange $session {set num_threads=1}]
    return $session
}

# Send one command and collect its output up to the marker
proc sintrim::session::Exchange {session command} {
    variable marker
    set channel [dict get $session channel]
    puts $channel $command
    puts $channel {echo $sync_word}
    flush $channel
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended during \"$command\":\n[join [lrange $lines end-20 end] \n]"
        }
        if {$line eq $marker} {
            break
        }
        lappend lines $line
    }
    if {[dict get $session log] ne ""} {
        puts [dict get $session log] [join $lines \n]
    }
    dict set session output $lines
    return $session
}

# Run a command; any line that voids a run is an error
proc sintrim::session::run {sessionVariable command} {
    variable failures
    upvar 1 $sessionVariable session
    set session [Exchange $session $command]
    foreach line [dict get $session output] {
        foreach pattern $failures {
            if {[regexp -- $pattern $line]} {
                error "ngspice failed on \"$command\": $line"
            }
        }
    }
    return [dict get $session output]
}

# Read the value of a scalar expression or a measure
proc sintrim::session::value {sessionVariable expression} {
    upvar 1 $sessionVariable session
    set name [string tolower $expression]
    foreach line [run session "print $expression"] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> printed number]
                && [string tolower $printed] eq $name} {
            if {![string is double -strict $number]} {
                error "ngspice printed \"$number\" for $expression"
            }
            return $number
        }
    }
    error "ngspice printed no value for $expression"
}

# Run a measure and return its value
proc sintrim::session::measure {sessionVariable analysis name text} {
    upvar 1 $sessionVariable session
    foreach line [run session "meas $analysis $name $text"] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> printed number]
                && [string tolower $printed] eq [string tolower $name]} {
            if {![string is double -strict $number]} {
                error "measure $name gave \"$number\""
            }
            return $number
        }
    }
    error "measure $name printed no value"
}

proc sintrim::session::stop {sessionVariable} {
    upvar 1 $sessionVariable session
    set channel [dict get $session channel]
    catch {puts $channel quit; flush $channel}
    catch {close $channel}
    if {[dict get $session log] ne ""} {
        close [dict get $session log]
    }
}
