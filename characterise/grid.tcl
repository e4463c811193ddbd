# characterise: grids and bench timing

namespace eval ::gusset::char {
    # Input slews (20-80 %, ns) of the delay, slew and power tables. Delay and
    # slew grow nearly in proportion to slew and load, so a grid that about
    # doubles keeps the error between points under 5 %.
    variable slews {0.01 0.02 0.05 0.12 0.3}
    # output loads (pF); points under a node's stated least load are left out
    variable loads {0.001 0.002 0.004 0.008 0.016 0.032}
    # data and clock slews of the setup and hold tables, clock slews of pulse
    # widths: the ends of the delay tables' range, between which a constraint
    # moves nearly in proportion to the slews
    variable constraint_slews {0.01 0.3}
    # Setups and pulse widths are tabulated over the output's load: every
    # step-th load of the grid from the least, up to and with
    # max_capacitance. A pulse width moves nearly in proportion to the load,
    # so a point at every eightfold load is enough. A register's setup with a
    # slow clock is not linear in the load: its output's delay hardly pushes
    # out until the data comes close to the edge, so a small change of delay
    # with the load moves the setup by many ps, and setups take every load
    # (bench/constraints.tcl checks both between two points).
    variable setup_load_step 1
    variable pulse_load_step 3
    # time for an output to settle after an input ramp ends (s), at the
    # greatest load and at the least; the second serves constraints and pulse
    # widths at every load up to max_capacitance, where the output's slew is
    # within the greatest input slew
    variable settle 2.0e-9
    variable settle_least 1.0e-9
    # bisection steps of a constraint or pulse width: the brackets below
    # shrink to under 1 ps
    variable bisections 10
    variable setup_bracket {-0.3e-9 0.6e-9}
    variable hold_bracket {-0.6e-9 0.4e-9}
    variable pulse_limit 0.8e-9
    # a setup or pulse width passes where the output crosses the middle no
    # later than its delay with the widest margin, plus this share of that
    # delay's size
    variable pushout_share 0.05
    # A setup also needs the output to end past the far slew threshold (within
    # this share of VDD of the rail it moves to). A latch closing while its
    # output moves leaves the node floating part way: ending past the middle
    # put the latches' setup 5 % short of where signoff's arcs check still
    # found them failing.
    variable setup_final_share 0.2
    # Hold and pulse width need the output to end within this share of VDD of
    # its own weakest steady level.
    variable level_tolerance 0.1
}

# Loads of an output, from the grid and its least load (pF).
proc ::gusset::char::output_loads {least} {
    variable loads
    set out {}
    if {$least > 0 && $least ni $loads} {lappend out $least}
    foreach load $loads {
        if {$load >= $least} {lappend out $load}
    }
    return [lsort -real $out]
}

# Loads of the setup (CHECK setup) or pulse-width (CHECK pulse) tables of an
# output with least load LEAST and max_capacitance MAX (pF).
proc ::gusset::char::constraint_loads {check least max} {
    variable setup_load_step
    variable pulse_load_step
    if {$check ni {setup pulse}} {error "characterise: no load step for the check \"$check\""}
    set step [set ${check}_load_step]
    set within [lmap load [output_loads $least] {expr {$load <= $max ? $load : [continue]}}]
    if {![llength $within]} {error "characterise: no load of the grid lies within max_capacitance $max pF"}
    set out {}
    for {set i 0} {$i < [llength $within]} {incr i $step} {lappend out [lindex $within $i]}
    if {[lindex $out end] != [lindex $within end]} {lappend out [lindex $within end]}
    return $out
}

# Longest ramp of the grid (s).
proc ::gusset::char::longest_ramp {} {
    variable slews
    variable constraint_slews
    return [ramp [tcl::mathfunc::max {*}$slews {*}$constraint_slews]]
}
