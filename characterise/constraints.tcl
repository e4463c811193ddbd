# characterise: setup, hold and pulse width by bisection

namespace eval ::gusset::char {}

# Bisection of parameter toff between LO (fails) and HI (passes) for point K.
# Where LO passes too, it is the result and no step is run.
# REFERENCE lines run first at HI; CHECK is the control-language condition of
# a pass, MEASURES the lines that give its vectors (with $toff as the value
# tried) from the output OUT. Prints c_K,
# the least passing value, and cf_K, cp_K: whether LO failed and HI passed.
proc ::gusset::char::bisection {k lo hi tstop out reference measures check} {
    variable bisections
    variable tstep_bisection
    set tran "tran $tstep_bisection [num $tstop]"
    set text "set lo = [num $lo]\nset hi = [num $hi]\nset steps = $bisections\n"
    foreach {label value} [list cp $hi cf $lo] {
        append text "set toff = [num $value]\nalterparam toff = \$toff\nreset\n$tran\n"
        if {$label eq "cp"} {append text [join $reference \n] \n}
        append text [join $measures \n] \n
        append text "if $check\n  echo \"${label}_$k = 1\"\n"
        # a lower end that passes is the result, with no steps
        if {$label eq "cf"} {append text "  set hi = \"\$lo\"\n  set steps = 0\n"}
        append text "else\n  echo \"${label}_$k = 0\"\nend\n"
    }
    append text "repeat \$steps\n"
    append text "  let mid = (\$lo + \$hi)/2\n  set toff = \"\$&mid\"\n  alterparam toff = \$toff\n  reset\n  $tran\n"
    append text [join [lmap line $measures {string cat "  " $line}] \n] \n
    append text "  if $check\n    set hi = \"\$toff\"\n  else\n    set lo = \"\$toff\"\n  end\nend\n"
    append text "echo \"c_$k = \$hi\"\n"
    return $text
}

# The condition that vector qe (the output's final voltage) lies at LEVEL
# (hold and pulse width):
# beyond the output's own weakest steady level there, less the tolerance.
proc ::gusset::char::level_test {ctx out level} {
    variable level_tolerance
    set vdd [dict get $ctx corner vdd]
    lassign [dict get $ctx levels $out] highest_low lowest_high
    if {$level} {
        return "(qe > [num [expr {$lowest_high - $level_tolerance * $vdd}]])"
    }
    return "(qe < [num [expr {$highest_low + $level_tolerance * $vdd}]])"
}

# Setup or hold of data pin PIN moving to level TO (rise or fall constraint)
# against the clock's capturing or closing edge, with LOAD (pF) on the first
# output. SIDE holds the other data pins. Returns a job over the grid of data
# and clock slews.
proc ::gusset::char::constraint_job {ctx check pin to side load name} {
    variable constraint_slews
    variable settle_least
    variable setup_bracket
    variable hold_bracket
    set info [dict get $ctx info]
    set clock [dict get $info clock]
    set out [lindex [dict get $info outputs] 0]
    set o [string tolower $out]
    set fn [dict get $info fn,$out]
    set data [dict get $info data]
    set old [dict merge $side [dict create $pin [expr {!$to}]]]
    set new [dict merge $side [dict create $pin $to]]
    set q_old [table_at $fn $data $old]
    set q_new [table_at $fn $data $new]
    set fast [num [ramp [set [namespace current]::fast_slew]]]
    set longest [longest_ramp]

    # the edge that decides: a register's capturing edge, a latch's closing edge
    if {[dict get $info kind] eq "register"} {
        set edge [dict get $info edge]
    } else {
        set edge [expr {![dict get $info enable]}]
    }
    set idle [expr {!$edge}]
    set tc0 1.4e-9
    set tc "($tc0+sc/1.2)"
    set clock_events [list [list 0.05e-9 $edge $fast] [list 0.2e-9 $idle $fast] [list [num $tc0] $edge sc/0.6]]
    if {[dict get $info kind] eq "latch"} {
        # open from the start, close on the measured edge
        set clock_events [list [list [num $tc0] $edge sc/0.6]]
    }
    if {$check eq "setup"} {
        lassign $setup_bracket lo hi
        set data_start "($tc-toff-sd/1.2)"
    } else {
        lassign $hold_bracket lo hi
        set data_start "($tc+toff-sd/1.2)"
    }
    set tstop [expr {$tc0 + $longest + [lindex $hold_bracket 1] + $longest + $settle_least}]
    # setup starts from OLD; hold starts from NEW and moves to OLD before the
    # edge, so that the output moves on the edge in both
    set init [expr {$check eq "setup" ? $old : $new}]
    dict set init $clock $idle
    if {[dict get $info kind] eq "latch"} {dict set init $clock [dict get $info enable]}
    set data_events [list [list $data_start $to sd/0.6]]
    if {$check eq "hold"} {set data_events [linsert $data_events 0 [list 0.3e-9 [expr {!$to}] $fast]]}
    set timeline [dict create init $init events [dict create $clock $clock_events $pin $data_events]]
    set lines [timeline_lines $ctx $timeline [dict create $out $load]]

    set end [num [expr {$tstop - 0.05e-9}]]
    set control ""
    set keys {}
    set k 0
    foreach sd $constraint_slews {
        foreach sc $constraint_slews {
            append control "alterparam sd = ${sd}n\nalterparam sc = ${sc}n\n"
            set tc_value [expr {$tc0 + [ramp $sc] / 2}]
            lassign [constraint_check $ctx $check $pin $to $q_old $q_new $edge $tc0 $tc_value $end] \
                reference measures test
            append control [bisection $k $lo $hi $tstop $o $reference $measures $test]
            lappend keys c_$k cf_$k cp_$k
            incr k
        }
    }
    set params [dict create sd [lindex $constraint_slews 0]n sc [lindex $constraint_slews 0]n toff [num $hi]]
    set deck [deck $ctx "$check of $pin to $to, $out [num [expr {$load * 1e3}]] fF" $params $lines $control \
        [set [namespace current]::options_tables]]
    return [dict create name $name deck $deck keys $keys check $check pin $pin to $to side $side load $load]
}

# The reference lines, measures and pass condition of one constraint point,
# with the measured edge starting at TC0 and crossing the middle at TC_VALUE,
# and the output read at END.
proc ::gusset::char::constraint_check {ctx check pin to q_old q_new edge tc0 tc_value end} {
    variable middle
    variable pushout_share
    variable level_tolerance
    variable setup_final_share
    set info [dict get $ctx info]
    set vdd [dict get $ctx corner vdd]
    set clock [dict get $info clock]
    set out [lindex [dict get $info outputs] 0]
    set o [string tolower $out]
    set q_dir [expr {$q_new ? "rise" : "fall"}]
    set mid [num [expr {$middle * $vdd}]]
    if {$check eq "setup"} {
        if {$q_old == $q_new} {error "characterise: $pin moving to $to does not move $out"}
        # the delay far from the edge: from the clock for a register, from the data for a latch
        if {[dict get $info kind] eq "register"} {
            set reference [list "meas tran d0 trig v([string tolower $clock]) val=$mid [expr {$edge ? "rise" : "fall"}]=1 td=[num [expr {$tc0 - 0.05e-9}]] targ v($o) val=$mid $q_dir=1 td=[num [expr {$tc0 - 0.05e-9}]]" \
                "let ta = [num $tc_value] + d0 + $pushout_share*abs(d0)" "set ta = \"\$&ta\""]
            set at "\$ta"
            set measures [list "meas tran qa find v($o) at=$at" "meas tran qe find v($o) at=$end"]
        } else {
            set reference [list "meas tran d0 trig v([string tolower $pin]) val=$mid [expr {$to ? "rise" : "fall"}]=1 targ v($o) val=$mid $q_dir=1" \
                "let dk = d0 + $pushout_share*abs(d0)" "set dk = \"\$&dk\""]
            set measures [list "let ta = [num $tc_value] - \$toff + \$dk" "set ta = \"\$&ta\"" \
                "meas tran qa find v($o) at=\$ta" "meas tran qe find v($o) at=$end"]
        }
        # A late closing edge leaves a dynamic output floating short of its
        # level, so the output must end past the setup share of VDD.
        set high [num [expr {(1 - $setup_final_share) * $vdd}]]
        set low [num [expr {$setup_final_share * $vdd}]]
        set test [expr {$q_new ? "(qa > $mid) & (qe > $high)" : "(qa < $mid) & (qe < $low)"}]
    } else {
        set reference {}
        # the output moves to OLD's level on the edge and stays there
        set measures [list "meas tran qe find v($o) at=$end"]
        set test [level_test $ctx $out $q_old]
        if {[dict get $info kind] eq "latch"} {
            # A latch holds OLD's level before it closes. From then on the
            # output moves no further than with the widest margin, where
            # only the clock's own coupling moves it, plus the tolerance.
            set from [num [expr {$tc0 - 0.05e-9}]]
            set window [list "meas tran qx max v($o) from=$from to=$end" "meas tran qn min v($o) from=$from to=$end"]
            set reference [concat $window [list "set qxr = \"\$&qx\"" "set qnr = \"\$&qn\""]]
            lappend measures {*}$window
            set band [num [expr {$level_tolerance * $vdd}]]
            append test " & (qx < \$qxr + $band) & (qn > \$qnr - $band)"
        }
    }
    return [list $reference $measures $test]
}

# Least pulse width of the clock at LEVEL, with the data moving from OLD to
# NEW before it and LOAD (pF) on the first output: for a register, the output
# takes the new value captured before the pulse; for a latch, the pulse at
# its transparent level carries the new data through. Returns a job over the
# clock slews.
proc ::gusset::char::pulse_job {ctx level old new load name} {
    variable constraint_slews
    variable settle_least
    variable middle
    variable pulse_limit
    variable pushout_share
    set info [dict get $ctx info]
    set vdd [dict get $ctx corner vdd]
    set clock [dict get $info clock]
    set out [lindex [dict get $info outputs] 0]
    set o [string tolower $out]
    set q_new [table_at [dict get $info fn,$out] [dict get $info data] $new]
    set fast [num [ramp [set [namespace current]::fast_slew]]]
    set idle [expr {!$level}]
    set tc0 1.2e-9
    # capture OLD with a full cycle, set NEW, then the pulse at LEVEL
    set clock_events [list [list 0.1e-9 $level $fast] [list 0.4e-9 $idle $fast] \
        [list [num $tc0] $level sc/0.6] [list "([num $tc0]+toff)" $idle sc/0.6]]
    set init $old
    dict set init $clock $idle
    set events [dict create $clock $clock_events]
    dict for {net value} $new {
        if {[dict get $old $net] != $value} {
            dict set events $net [list [list 0.7e-9 $value $fast]]
        }
    }
    set timeline [dict create init $init events $events]
    set lines [timeline_lines $ctx $timeline [dict create $out $load]]
    set tstop [expr {$tc0 + $pulse_limit + 2 * [longest_ramp] + $settle_least}]
    set end [num [expr {$tstop - 0.05e-9}]]
    set mid [num [expr {$middle * $vdd}]]
    # the output's delay from the edge that moves it, at the widest pulse
    set second [expr {[dict get $info kind] eq "register" && $level != [dict get $info edge]}]
    set q_dir [expr {$q_new ? "rise" : "fall"}]
    set c_dir [expr {$level ? "rise" : "fall"}]
    set c [string tolower $clock]
    set test "([expr {$q_new ? "qa > $mid" : "qa < $mid"}]) & [level_test $ctx $out $q_new]"
    set control ""
    set keys {}
    set k 0
    foreach sc $constraint_slews {
        append control "alterparam sc = ${sc}n\n"
        set lo [ramp $sc]
        set td [num [expr {$tc0 - 0.05e-9}]]
        if {$second} {
            # the output moves on the pulse's second edge
            set back [expr {$level ? "fall" : "rise"}]
            set reference [list "meas tran d0 trig v($c) val=$mid $back=1 td=$td targ v($o) val=$mid $q_dir=1 td=$td" \
                "let dk = d0 + $pushout_share*abs(d0)" "set dk = \"\$&dk\""]
            set measures [list "let ta = [num [expr {$tc0 + $lo / 2}]] + \$toff + \$dk" "set ta = \"\$&ta\"" \
                "meas tran qa find v($o) at=\$ta" "meas tran qe find v($o) at=$end"]
        } else {
            set reference [list "meas tran d0 trig v($c) val=$mid $c_dir=1 td=$td targ v($o) val=$mid $q_dir=1 td=$td" \
                "let ta = [num [expr {$tc0 + $lo / 2}]] + d0 + $pushout_share*abs(d0)" "set ta = \"\$&ta\""]
            set measures [list "meas tran qa find v($o) at=\$ta" "meas tran qe find v($o) at=$end"]
        }
        append control [bisection $k $lo $pulse_limit $tstop $o $reference $measures $test]
        lappend keys c_$k cf_$k cp_$k
        incr k
    }
    set params [dict create sc [lindex $constraint_slews 0]n toff [num $pulse_limit]]
    set deck [deck $ctx "pulse width at $clock = $level, $out [num [expr {$load * 1e3}]] fF" $params $lines $control \
        [set [namespace current]::options_tables]]
    return [dict create name $name deck $deck keys $keys level $level load $load]
}

# Values of a bisection run: a list of constraints in ns (one a grid point).
# A bracket whose upper end fails is an error. Where the lower end passes, the
# constraint is the lower end, the least that the bench can try (a pulse as
# short as its own ramps), and the grid points where that happened are kept
# in the job's caller through FLOORS.
proc ::gusset::char::bisection_values {job text {floorsVar ""}} {
    if {$floorsVar ne ""} {upvar 1 $floorsVar floors}
    set values [values $text [dict get $job keys] [dict get $job name]]
    set out {}
    set k 0
    while {[dict exists $values c_$k]} {
        if {[dict get $values cp_$k] != 1} {
            error "characterise: run [dict get $job name], point $k: the cell fails even at the widest margin"
        }
        if {[dict get $values cf_$k] == 1} {lappend floors "[dict get $job name] point $k"}
        lappend out [expr {[dict get $values c_$k] * 1e9}]
        incr k
    }
    return $out
}
