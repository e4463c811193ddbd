# timed step
set drop ""
if {[lindex $argv 0] eq "--drop"} {
    set drop [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh flow/timed.tcl ?--drop REGEXP? STEP COMMAND ..."
    exit 2
}
set step [lindex $argv 0]
set started [clock milliseconds]
puts "==== $step"

# copy the command's output, leaving out lines that match the drop pattern
set channel [open |[concat [lrange $argv 1 end] [list <@ stdin 2>@1]] r]
while {[gets $channel line] >= 0} {
    if {$drop eq "" || ![regexp -- $drop $line]} {
        puts $line
        flush stdout
    }
}
set status [catch {close $channel} message options]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
if {$status} {
    set code 1
    if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
    } else {
        puts stderr "$step: $message"
    }
    puts [format "==== %s failed after %.1f s" $step $seconds]
    exit $code
}
puts [format "==== %s took %.1f s" $step $seconds]
