# characterise: ngspice pool

namespace eval ::gusset::char {}

# Number of workers: the processors this process may use.
proc ::gusset::char::workers {} {
    if {[info exists ::env(GUSSET_WORKERS)]} {
        set count $::env(GUSSET_WORKERS)
        if {![string is integer -strict $count] || $count < 1} {
            error "characterise: GUSSET_WORKERS is \"$count\", not a whole number of 1 or more"
        }
        return $count
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "characterise: nproc gave \"$count\""
    }
    return $count
}

# Run JOBS, a list of dicts {name folder deck}: each deck is written to
# FOLDER/deck.sp and run there as `ngspice -b deck.sp` with HOME pointing at the
# folder (so no .spiceinit of a user is read) and one thread. Returns a dict
# name -> log text. Every failed run is reported together, and is an error.
proc ::gusset::char::pool_run {jobs {workers ""}} {
    variable pool_state
    if {$workers eq ""} {set workers [workers]}
    if {[auto_execok ngspice] eq ""} {error "characterise: ngspice is not on PATH"}
    set names {}
    foreach job $jobs {
        set name [dict get $job name]
        if {$name in $names} {error "characterise: two runs named $name"}
        lappend names $name
        set folder [dict get $job folder]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [dict get $job deck]
        close $channel
    }
    set pool_state [dict create queue $jobs running 0 done {} failed {}]
    variable run_seconds [dict create]
    set token [namespace current]::pool_wait
    while {[dict get $pool_state running] < $workers && [llength [dict get $pool_state queue]]} {
        pool_start
    }
    while {[dict get $pool_state running] > 0} {
        vwait $token
    }
    set failed [dict get $pool_state failed]
    if {[llength $failed]} {
        error "characterise: [llength $failed] of [llength $jobs] ngspice runs failed:\n[join $failed \n]"
    }
    return [dict get $pool_state done]
}

proc ::gusset::char::pool_start {} {
    variable pool_state
    set queue [dict get $pool_state queue]
    set job [lindex $queue 0]
    dict set pool_state queue [lrange $queue 1 end]
    set folder [file normalize [dict get $job folder]]
    set command [list env HOME=$folder OMP_NUM_THREADS=1 GUSSET_RUN=$folder sh -c \
        {cd "$GUSSET_RUN" && ngspice -b deck.sp > ngspice.log 2> ngspice.err; echo "exit $?"}]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    dict incr pool_state running
    dict set pool_state started,[dict get $job name] [clock milliseconds]
    fileevent $channel readable [list [namespace current]::pool_read $channel [dict get $job name] $folder]
}

proc ::gusset::char::pool_read {channel name folder} {
    variable pool_state
    variable pool_output
    append pool_output($channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set said [string trim $pool_output($channel)]
    unset pool_output($channel)
    set log [file join $folder ngspice.log]
    set problem ""
    if {$status} {
        set problem "the shell failed ($message)"
    } elseif {$said ne "exit 0"} {
        set problem "ngspice ended with \"$said\""
    } elseif {![file readable $log]} {
        set problem "no ngspice.log"
    } else {
        set handle [open $log]
        set text [read $handle]
        close $handle
        set errors ""
        set stderr [file join $folder ngspice.err]
        if {[file readable $stderr]} {
            set handle [open $stderr]
            set errors [read $handle]
            close $handle
        }
        set pattern {^\s*(Error\M|ERROR\M).*$|^.*(failed!|aborted|[Tt]imestep too small|singular matrix).*$}
        if {[regexp -line $pattern $text line] || [regexp -line $pattern $errors line]} {
            set problem "ngspice said: [string trim $line]"
        }
    }
    if {$problem ne ""} {
        dict lappend pool_state failed "$name ($folder): $problem"
    } else {
        dict set pool_state done $name $text
    }
    variable run_seconds
    dict set run_seconds $name [expr {([clock milliseconds] - [dict get $pool_state started,$name]) / 1000.0}]
    dict incr pool_state running -1
    if {[llength [dict get $pool_state queue]]} {pool_start}
    set [namespace current]::pool_wait 1
}

# Values that a run printed as "name = number" for each name in NAMES.
# A name that is missing or no number is an error naming the run.
proc ::gusset::char::values {text names run} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)} $line -> key value]} {
            if {$key in $names && ![dict exists $found $key]} {
                if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
                    error "characterise: run $run printed $key = \"$value\", not a number"
                }
                dict set found $key $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {error "characterise: run $run printed no value for $name"}
    }
    return $found
}
