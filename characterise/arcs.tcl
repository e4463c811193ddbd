# characterise: delay, slew and switching energy tables

namespace eval ::gusset::char {}

# The timeline of an arc: a dict
#   init     pin -> level at the start
#   events   pin -> list of {start level ramp}
#   measured list of {key pin in_dir start out out_dir}
#   tstop    end of the transient (s)
# ARC is a dict: type (combinational or edge), pin, out, side (dict), sense,
# for edge arcs the data vectors old and new, and for preset arcs (a latch's
# data forcing the output while it holds) to, the level PIN moves to, and
# level, the one it forces. A register's edge arc moves
# the output both ways; a latch's opening edge moves it only the way that a
# data move while it holds allows (the NMOS-like latches' inputs move one way
# while they hold).
proc ::gusset::char::arc_timeline {ctx arc} {
    variable settle
    set info [dict get $ctx info]
    set fast [ramp [set [namespace current]::fast_slew]]
    set window [expr {[longest_ramp] + $settle}]
    set pin [dict get $arc pin]
    set out [dict get $arc out]
    set clock [dict get $info clock]
    set init [dict create]
    set events [dict create]
    if {[dict get $arc type] eq "combinational"} {
        set init [dict get $arc side]
        if {$clock ne ""} {dict set init $clock [dict get $info enable]}
        dict set init $pin 0
        set t1 0.3e-9
        set t2 [expr {$t1 + $window}]
        dict set events $pin [list [list [num $t1] 1 sl/0.6] [list [num $t2] 0 sl/0.6]]
        set rise [expr {[dict get $arc sense] eq "positive" ? "rise" : "fall"}]
        set fall [expr {$rise eq "rise" ? "fall" : "rise"}]
        set measured [list [list e1 $pin rise $t1 $out $rise] [list e2 $pin fall $t2 $out $fall]]
        set tstop [expr {$t2 + $window}]
    } elseif {[dict get $arc type] eq "preset"} {
        # a latch's data that force the output while it holds: open with SIDE
        # and PIN at its other level, hold, then move PIN
        set enable [dict get $info enable]
        set to [dict get $arc to]
        set init [dict merge [dict get $arc side] [dict create $pin [expr {!$to}] $clock $enable]]
        set t1 0.6e-9
        dict set events $clock [list [list 0.2e-9 [expr {!$enable}] [num $fast]]]
        dict set events $pin [list [list [num $t1] $to sl/0.6]]
        set out_dir [expr {[dict get $arc level] ? "rise" : "fall"}]
        set measured [list [list e1 $pin [expr {$to ? "rise" : "fall"}] $t1 $out $out_dir]]
        set tstop [expr {$t1 + $window}]
    } elseif {[dict get $info kind] eq "latch"} {
        # a latch: hold the output of OLD, move the data to NEW while it
        # holds, and open it on the measured edge
        set enable [dict get $info enable]
        set old [dict get $arc old]
        set new [dict get $arc new]
        set init $old
        dict set init $clock $enable
        set ta 1.0e-9
        dict set events $clock [list [list 0.3e-9 [expr {!$enable}] [num $fast]] [list [num $ta] $enable sl/0.6]]
        dict for {net level} $new {
            if {[dict get $old $net] != $level} {dict set events $net [list [list 0.6e-9 $level [num $fast]]]}
        }
        set in_dir [expr {$enable ? "rise" : "fall"}]
        set q_new [table_at [dict get $info fn,$out] [dict get $info data] $new]
        set measured [list [list e1 $clock $in_dir $ta $out [expr {$q_new ? "rise" : "fall"}]]]
        set tstop [expr {$ta + $window}]
    } else {
        # a register: capture OLD, then NEW on the measured edge, then OLD again
        set edge [dict get $info edge]
        set idle [expr {!$edge}]
        set old [dict get $arc old]
        set new [dict get $arc new]
        set init $old
        dict set init $clock $idle
        set ta 1.4e-9
        set tb [expr {$ta + $window + 0.8e-9}]
        dict set events $clock [list \
            [list 0.1e-9 $edge [num $fast]] [list 0.6e-9 $idle sl/0.6] \
            [list [num $ta] $edge sl/0.6] [list [num [expr {$ta + $window}]] $idle sl/0.6] \
            [list [num $tb] $edge sl/0.6] [list [num [expr {$tb + $window}]] $idle sl/0.6]]
        dict for {net level} $new {
            if {[dict get $old $net] == $level} continue
            dict set events $net [list \
                [list 1.0e-9 $level [num $fast]] \
                [list [num [expr {$ta + $window + 0.4e-9}]] [dict get $old $net] [num $fast]]]
        }
        set in_dir [expr {$edge ? "rise" : "fall"}]
        set measured [list [list e1 $clock $in_dir $ta $out rise] [list e2 $clock $in_dir $tb $out fall]]
        if {[table_at [dict get $info fn,$out] [dict get $info data] $new] == 0} {
            set measured [list [list e1 $clock $in_dir $ta $out fall] [list e2 $clock $in_dir $tb $out rise]]
        }
        set tstop [expr {$tb + $window + [longest_ramp] + 0.1e-9}]
    }
    return [dict create init $init events $events measured $measured tstop $tstop window $window]
}

# Sources and loads of a timeline: each output gets its load from LOADS (out ->
# pF), or else its least load.
proc ::gusset::char::timeline_lines {ctx timeline {loads {}}} {
    set info [dict get $ctx info]
    set vdd [dict get $ctx corner vdd]
    set lines {}
    set inputs [dict get $info data]
    if {[dict get $info clock] ne ""} {lappend inputs [dict get $info clock]}
    foreach pin $inputs {
        set level0 [expr {[dict exists $timeline init $pin] ? [dict get $timeline init $pin] : 0}]
        set events [expr {[dict exists $timeline events $pin] ? [dict get $timeline events $pin] : {}}]
        lappend lines [pwl $pin $vdd $level0 $events]
    }
    foreach out [dict get $info outputs] {
        set load [expr {[dict exists $loads $out] ? [dict get $loads $out] :
            [lindex [output_loads [dict get $ctx least $out]] 0]}]
        lappend lines "cl_[string tolower $out] [string tolower $out] 0 ${load}p"
    }
    return $lines
}

# The measure lines of one point K of a timeline.
proc ::gusset::char::arc_measures {ctx timeline k} {
    variable lower
    variable upper
    variable middle
    set vdd [dict get $ctx corner vdd]
    set window [dict get $timeline window]
    set lines {}
    foreach m [dict get $timeline measured] {
        lassign $m key pin in_dir start out out_dir
        set p [string tolower $pin]
        set o [string tolower $out]
        set td [num $start]
        set mid [num [expr {$middle * $vdd}]]
        lappend lines "meas tran d_${key}_$k trig v($p) val=$mid $in_dir=1 td=$td targ v($o) val=$mid $out_dir=1 td=$td"
        if {$out_dir eq "rise"} {
            set a [num [expr {$lower * $vdd}]]
            set b [num [expr {$upper * $vdd}]]
        } else {
            set a [num [expr {$upper * $vdd}]]
            set b [num [expr {$lower * $vdd}]]
        }
        lappend lines "meas tran s_${key}_$k trig v($o) val=$a $out_dir=1 td=$td targ v($o) val=$b $out_dir=1 td=$td"
        set end [num [expr {$start + $window - 0.05e-9}]]
        set quiet [num [expr {$start + $window - 0.3e-9}]]
        set b0 [num [expr {$start - 0.25e-9}]]
        set b1 [num [expr {$start - 0.02e-9}]]
        lappend lines {*}[supply_measures p_${key}_$k $td $end $b0 $b1 $quiet $end]
    }
    return $lines
}

proc ::gusset::char::arc_keys {timeline k} {
    set keys {}
    foreach m [dict get $timeline measured] {
        set key [lindex $m 0]
        lappend keys d_${key}_$k s_${key}_$k {*}[supply_keys p_${key}_$k]
    }
    return $keys
}

# The run of one arc: every slew and load of the grid.
proc ::gusset::char::arc_job {ctx arc name} {
    variable slews
    variable tstep
    set timeline [arc_timeline $ctx $arc]
    set loads [output_loads [dict get $ctx least [dict get $arc out]]]
    set out [string tolower [dict get $arc out]]
    set control ""
    set keys {}
    set k 0
    foreach slew $slews {
        append control "alterparam sl = ${slew}n\nreset\n"
        foreach load $loads {
            append control "alter cl_$out = ${load}p\n"
            append control "tran $tstep [num [dict get $timeline tstop]]\n"
            append control [join [arc_measures $ctx $timeline $k] \n] \n
            lappend keys {*}[arc_keys $timeline $k]
            incr k
        }
    }
    set params [dict create sl [lindex $slews 0]n]
    set deck [deck $ctx "arc [dict get $arc pin] to [dict get $arc out]" $params \
        [timeline_lines $ctx $timeline [dict create [dict get $arc out] [lindex $loads 0]]] $control \
        [set [namespace current]::options_tables]]
    return [dict create name $name deck $deck keys $keys timeline $timeline loads $loads arc $arc]
}

# Tables of an arc run: a dict of cell_rise, cell_fall, rise_transition,
# fall_transition, rise_power and fall_power, each a list of rows (one a
# slew) over the loads, in ns and pJ, with the output's energy less its load's
# C V^2 where the supplies charge it.
proc ::gusset::char::arc_tables {ctx job text} {
    variable slews
    set values [values $text [dict get $job keys] [dict get $job name]]
    set vdd [dict get $ctx corner vdd]
    set timeline [dict get $job timeline]
    set window [expr {[dict get $timeline window] - 0.05e-9}]
    set loads [dict get $job loads]
    set tables [dict create]
    set k 0
    foreach slew $slews {
        set row [dict create]
        foreach load $loads {
            foreach m [dict get $timeline measured] {
                lassign $m key pin in_dir start out out_dir
                set delay [dict get $values d_${key}_$k]
                set slew_out [dict get $values s_${key}_$k]
                # a ratioed output can cross the middle before a slow input does,
                # so a delay may be negative; a slew may not
                if {$slew_out <= 0} {
                    error "characterise: run [dict get $job name] gives a slew of $slew_out s at slew $slew ns, load $load pF"
                }
                set before [expr {[ramp $slew] / 2}]
                set energy [supply_energy $values p_${key}_$k $vdd $before [expr {$window - $before}]]
                if {$out_dir eq "rise"} {
                    set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
                }
                dict lappend row cell_$out_dir [expr {$delay * 1e9}]
                dict lappend row ${out_dir}_transition [expr {$slew_out * 1e9}]
                dict lappend row ${out_dir}_power [expr {$energy * 1e12}]
            }
            incr k
        }
        dict for {table values_row} $row {dict lappend tables $table $values_row}
    }
    return $tables
}
