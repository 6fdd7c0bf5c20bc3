# Run a signoff simulation and show its bench's progress lines

package require Tcl 8.6

proc NewLines {folder pattern seenVariable} {
    upvar 1 $seenVariable seen
    foreach log [glob -nocomplain -directory $folder -- */*/run.log] {
        set channel [open $log r]
        set lines [split [read $channel] \n]
        close $channel
        if {![info exists seen($log)]} {
            set seen($log) 0
        }
        foreach line [lrange $lines $seen($log) end-1] {
            if {[regexp -- $pattern $line]} {
                puts "  $line"
            }
        }
        set seen($log) [expr {max($seen($log), [llength $lines] - 1)}]
    }
}

# usage: tclsh scripts/follow.tcl RUN_FOLDER PATTERN COMMAND...
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh follow.tcl RUN_FOLDER PATTERN COMMAND..."
    exit 2
}
lassign $argv folder pattern
set command [lrange $argv 2 end]
file delete -force $folder

# start the run and poll its logs every two seconds
set pipe [open |[concat $command [list 2>@1]] r]
fconfigure $pipe -blocking 0
set output ""
while {1} {
    append output [read $pipe]
    if {[eof $pipe]} {
        break
    }
    NewLines [file join $folder spec] $pattern seen
    after 2000
}
NewLines [file join $folder spec] $pattern seen
fconfigure $pipe -blocking 1
set status [catch {close $pipe} message options]
puts -nonewline $output
if {$status} {
    set code [lindex [dict get $options -errorcode] end]
    exit [expr {[string is entier -strict $code] && $code > 0 ? $code : 1}]
}
