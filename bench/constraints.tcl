#!/usr/bin/env tclsh
# Constraint testbench

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require gusset

# the clock of each cell and the level at which it is open or captures
set cells {
    gs_nlatch_nand2_x1 {kind latch level 1}
    gs_platch_nor2_x1  {kind latch level 0}
    gs_dfftspc_r_x1    {kind register level 1}
}

# Rows: cell, check, the data pin and the level it moves to, the other data
# pins, the level Q moves to, Q's load (pF) and, where they are not the
# default below, the data and clock slews (ns). A latch's setup is taken
# against its closing edge and its pulse at its open level; the register's
# setup against its capturing edge and its pulse is the high pulse that
# follows that edge. The latches' rows at 2.5 fF lie between two loads of
# their tables. The register's setup of a rising D with a slow clock is not
# linear in the load: its rows at 12 and 24 fF lie between two loads of its
# tables.
set rows {
    {gs_nlatch_nand2_x1 setup A 1 {B 1} 0 0.001}
    {gs_nlatch_nand2_x1 setup A 1 {B 1} 0 0.0025}
    {gs_nlatch_nand2_x1 setup A 1 {B 1} 0 0.004}
    {gs_nlatch_nand2_x1 pulse A 1 {B 1} 0 0.001}
    {gs_nlatch_nand2_x1 pulse A 1 {B 1} 0 0.0025}
    {gs_nlatch_nand2_x1 pulse A 1 {B 1} 0 0.004}
    {gs_platch_nor2_x1  setup A 0 {B 0} 1 0.001}
    {gs_platch_nor2_x1  setup A 0 {B 0} 1 0.0025}
    {gs_platch_nor2_x1  setup A 0 {B 0} 1 0.004}
    {gs_platch_nor2_x1  pulse A 0 {B 0} 1 0.001}
    {gs_platch_nor2_x1  pulse A 0 {B 0} 1 0.0025}
    {gs_platch_nor2_x1  pulse A 0 {B 0} 1 0.004}
    {gs_dfftspc_r_x1    pulse D 1 {}    1 0.001}
    {gs_dfftspc_r_x1    pulse D 0 {}    0 0.001}
    {gs_dfftspc_r_x1    pulse D 1 {}    1 0.004}
    {gs_dfftspc_r_x1    pulse D 0 {}    0 0.004}
}
foreach load {0.004 0.012 0.016 0.024} {
    foreach data_slew {0.01 0.3} {
        lappend rows [list gs_dfftspc_r_x1 setup D 1 {} 1 $load [list $data_slew 0.3]]
    }
}

# data and clock slew of a row that states none (ns), as the Liberty's first
# grid point
set slew 0.01
# slew of the moves that are not measured (ns)
set fast_slew 0.02
# brackets of the searched setup and pulse (s), and the halving steps; a
# pulse starts as short as its own ramps
set brackets {setup {-0.1e-9 0.6e-9} pulse {ramp 0.8e-9}}
set steps 10
# pass criteria: the output crosses the middle no later than this share past
# its delay with the widest margin, and ends within a share of VDD of its level
set pushout 0.05
set end_share {setup 0.2 pulse 0.1}
# the Liberty holds where the figure needed is within this share or time of it
set tolerance_share 0.05
set tolerance_time 2e-12

proc say {text} {
    puts "constraints: $text"
    flush stdout
}

proc ramp {slew} {
    return [expr {$slew * 1e-9 / 0.6}]
}

# Data and clock slews (ns) of ROW.
proc row_slews {row} {
    global slew
    set slews [lindex $row 7]
    if {![llength $slews]} {return [list $slew $slew]}
    if {[llength $slews] != 2 || ![string is double -strict [lindex $slews 0]] || ![string is double -strict [lindex $slews 1]]} {
        error "row \"$row\": the slews \"$slews\" are not a data and a clock slew"
    }
    return $slews
}

proc num {value} {
    return [::gusset::char::num $value]
}

# A PWL source from LEVEL and a list of {start level ramp} moves.
proc source_line {name vdd level moves} {
    set points [list 0 [num [expr {$level * $vdd}]]]
    foreach move $moves {
        lassign $move start to ramp
        lappend points [num $start] [num [expr {$level * $vdd}]] [num [expr {$start + $ramp}]] [num [expr {$to * $vdd}]]
        set level $to
    }
    return "v$name $name 0 pwl([join $points { }])"
}

# Verdict of a figure NEEDED (s) against the Liberty's LIBERTY (s): holds where
# the cell needs no more than the Liberty states, within the tolerance.
proc verdict {needed liberty} {
    global tolerance_share tolerance_time
    set allowed [expr {max($liberty * (1 + $tolerance_share), $liberty + $tolerance_time)}]
    if {$needed <= $allowed} {return holds}
    return optimistic
}

# Whether NEEDED and LIBERTY agree both ways within the tolerance.
proc agrees {needed liberty} {
    global tolerance_share tolerance_time
    set allowed [expr {max(abs($liberty) * $tolerance_share, $tolerance_time)}]
    return [expr {abs($needed - $liberty) <= $allowed}]
}

# The lu_table_template groups of a library, by name.
proc templates {library} {
    set out [dict create]
    foreach group [::gusset::liberty_groups $library lu_table_template] {
        dict set out [lindex [dict get $group name] 0] $group
    }
    return $out
}

# Numbers of the index KEY of TABLE, or else of its TEMPLATE.
proc index_of {table template key} {
    foreach group [list $table $template] {
        if {[dict exists $group attrs $key]} {
            return [split [string map {" " ""} [lindex [dict get $group attrs $key] 0]] ,]
        }
    }
    return {}
}

# Value (s) of a constraint table of PATH at the slews of AT (variable ->
# value, ns) and the load LOAD (pF), interpolated along the load where the
# table has a load axis. The slews must be points of their indexes.
proc table_value {path library table at load} {
    set template [lindex [dict get $table name] 0]
    set where "$path:[dict get $table line]"
    if {![dict exists [templates $library] $template]} {error "$where: no lu_table_template $template"}
    set group [dict get [templates $library] $template]
    set values [::gusset::liberty_values $path $table]
    set sizes {}
    set picks {}
    set load_axis -1
    set axis 0
    foreach key {variable_1 variable_2 variable_3} {
        if {![dict exists $group attrs $key]} break
        set variable [dict get $group attrs $key]
        incr axis
        set index [index_of $table $group index_$axis]
        if {![llength $index]} {error "$where: no index_$axis for $variable"}
        lappend sizes [llength $index]
        if {$variable eq "related_out_total_output_net_capacitance"} {
            set load_axis [expr {$axis - 1}]
            set loads $index
            lappend picks 0
            continue
        }
        if {![dict exists $at $variable]} {error "$where: table $template has the axis $variable, which the bench does not set"}
        set found [lsearch -real $index [dict get $at $variable]]
        if {$found < 0} {error "$where: [dict get $at $variable] is no point of $variable ($index)"}
        lappend picks $found
    }
    # the entries along the load axis, or the one entry
    set shape [expr {[llength $sizes] == 3 ? [list [expr {[lindex $sizes 0] * [lindex $sizes 1]}] [lindex $sizes 2]] :
        ([llength $sizes] == 2 ? $sizes : [list 1 [lindex $sizes 0]])}]
    if {[llength $values] != [lindex $shape 0] || [llength [lsort -unique [lmap row $values {llength $row}]]] != 1
            || [llength [lindex $values 0]] != [lindex $shape 1]} {
        error "$where: [dict get $table type] does not hold [join $shape { x }] values"
    }
    set entries {}
    set span [expr {$load_axis < 0 ? 1 : [lindex $sizes $load_axis]}]
    for {set k 0} {$k < $span} {incr k} {
        set pick $picks
        if {$load_axis >= 0} {lset pick $load_axis $k}
        lappend entries [entry $values $sizes $pick]
    }
    if {$load_axis < 0} {return [expr {[lindex $entries 0] * 1e-9}]}
    if {$load < [lindex $loads 0] || $load > [lindex $loads end]} {
        error "$where: load $load pF lies outside the index [join $loads {, }]"
    }
    for {set k 1} {$k < [llength $loads]} {incr k} {
        set x0 [lindex $loads [expr {$k - 1}]]
        set x1 [lindex $loads $k]
        if {$load <= $x1} {
            set y0 [lindex $entries [expr {$k - 1}]]
            set y1 [lindex $entries $k]
            return [expr {($y0 + ($y1 - $y0) * ($load - $x0) / ($x1 - $x0)) * 1e-9}]
        }
    }
    return [expr {[lindex $entries 0] * 1e-9}]
}

# One entry of VALUES (rows of a 1-, 2- or 3-axis table) at the indexes PICK.
# A 3-axis table has a row for each pair of the first two indexes.
proc entry {values sizes pick} {
    switch -- [llength $sizes] {
        1 {return [lindex $values 0 [lindex $pick 0]]}
        2 {return [lindex $values [lindex $pick 0] [lindex $pick 1]]}
        3 {
            lassign $pick i j k
            return [lindex $values [expr {$i * [lindex $sizes 1] + $j}] $k]
        }
    }
    error "a table of [llength $sizes] axes"
}

# The Liberty figure (s) of ROW in LIBRARY (read from PATH).
proc liberty_figure {path library row} {
    global cells
    lassign $row cell check pin to side q_to load
    lassign [row_slews $row] data_slew clock_slew
    set group [::gusset::liberty_cell $library $cell]
    if {$group eq ""} {error "$path has no cell $cell"}
    set level [dict get $cells $cell level]
    if {$check eq "setup"} {
        set target $pin
        set closing [expr {[dict get $cells $cell kind] eq "latch" ? !$level : $level}]
        set type setup_[expr {$closing ? "rising" : "falling"}]
        set key [expr {$to ? "rise_constraint" : "fall_constraint"}]
        set at [dict create constrained_pin_transition $data_slew related_pin_transition $clock_slew]
    } else {
        set target CLK
        set type min_pulse_width
        set key [expr {$level ? "rise_constraint" : "fall_constraint"}]
        set at [dict create related_pin_transition $clock_slew]
    }
    foreach group_pin [::gusset::liberty_groups $group pin] {
        if {[lindex [dict get $group_pin name] 0] ne $target} continue
        foreach timing [::gusset::liberty_groups $group_pin timing] {
            if {![dict exists $timing attrs timing_type] || [dict get $timing attrs timing_type] ne $type} continue
            foreach table [::gusset::liberty_groups $timing $key] {
                return [table_value $path $library $table $at $load]
            }
        }
    }
    error "$path: cell $cell has no $type $key on pin $target"
}

# The stimulus of ROW at the searched time T (s): a dict of sources, the time
# the measured edge crosses the middle (mid), the end, and the measured edge's
# pin and direction for the reference delay.
proc stimulus {row vdd t} {
    global cells fast_slew
    lassign $row cell check pin to side q_to load
    lassign [row_slews $row] data_slew clock_slew
    set level [dict get $cells $cell level]
    set clock_edge [ramp $clock_slew]
    set data_edge [ramp $data_slew]
    set fast [ramp $fast_slew]
    set sources {}
    if {$check eq "setup"} {
        # the closing or capturing edge at 1.4 ns, the data edge T before it
        set close 1.4e-9
        set mid [expr {$close + $clock_edge / 2}]
        if {[dict get $cells $cell kind] eq "latch"} {
            # open from the start; Q's delay is taken from the data
            set clock_moves [list [list $close [expr {!$level}] $clock_edge]]
            set clock_from $level
        } else {
            # a short pulse first, as in the characteriser's timeline; Q's
            # delay is taken from the clock
            set clock_moves [list [list 0.05e-9 $level $fast] [list 0.2e-9 [expr {!$level}] $fast] \
                [list $close $level $clock_edge]]
            set clock_from [expr {!$level}]
        }
        lappend sources [source_line clk $vdd $clock_from $clock_moves]
        set data_mid [expr {$mid - $t}]
        lappend sources [source_line [string tolower $pin] $vdd [expr {!$to}] \
            [list [list [expr {$data_mid - $data_edge / 2}] $to $data_edge]]]
        if {[dict get $cells $cell kind] eq "latch"} {
            set trigger [list [string tolower $pin] [expr {$to ? "rise" : "fall"}] [expr {$data_mid - $data_edge}]]
            set from $data_mid
        } else {
            set trigger [list clk [expr {$level ? "rise" : "fall"}] [expr {$close - 0.05e-9}]]
            set from $mid
        }
        set end [expr {$mid + 1.5e-9}]
    } else {
        # a full cycle takes the old data, the data move, then the pulse of T
        set start 1.2e-9
        set idle [expr {!$level}]
        lappend sources [source_line clk $vdd $idle [list [list 0.1e-9 $level $fast] [list 0.4e-9 $idle $fast] \
            [list $start $level $clock_edge] [list [expr {$start + $t}] $idle $clock_edge]]]
        lappend sources [source_line [string tolower $pin] $vdd [expr {!$to}] [list [list 0.7e-9 $to $fast]]]
        set from [expr {$start + $clock_edge / 2}]
        set trigger [list clk [expr {$level ? "rise" : "fall"}] [expr {$start - 0.05e-9}]]
        set end [expr {$start + 0.8e-9 + $clock_edge + 1.0e-9}]
    }
    dict for {net value} $side {
        lappend sources "v[string tolower $net] [string tolower $net] 0 [expr {$value * $vdd}]"
    }
    return [dict create sources $sources from $from end $end trigger $trigger]
}

# The deck of ROW at T. With a reference delay D0 (s) the output is read where
# it must have crossed; without, the delay is measured.
proc deck {row corner kit netlist ports t {d0 ""}} {
    global pushout
    lassign $row cell check pin to side q_to load
    set vdd [dict get $corner vdd]
    set stimulus [stimulus $row $vdd $t]
    set mid [expr {0.5 * $vdd}]
    set text "* $cell at [dict get $corner name]: [lrange $row 1 3], Q [expr {1000 * $load}] fF, T [format %.2f [expr {$t * 1e12}]] ps\n"
    append text ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_[dict get $corner process]\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".include [file normalize $netlist]\n"
    append text "xdut [join [lmap port $ports {string tolower $port}] { }] $cell\n"
    append text "vvdd vdd 0 $vdd\nvvss vss 0 0\nvvnw vnw 0 $vdd\nvvsub vsub 0 0\n"
    append text [join [dict get $stimulus sources] \n] \n
    append text "cq q 0 ${load}p\n"
    append text ".option method=gear\n"
    # a stop on a whole step: ngspice 45 can end a run short of an odd stop
    append text ".tran 2p [format %.0fp [expr {([dict get $stimulus end] + 0.05e-9) * 1e12}]]\n"
    set q_dir [expr {$q_to ? "rise" : "fall"}]
    if {$d0 eq ""} {
        lassign [dict get $stimulus trigger] net direction after
        append text ".meas tran d0 trig v($net) val=[num $mid] $direction=1 td=[num $after] targ v(q) val=[num $mid] $q_dir=1 td=[num $after]\n"
    } else {
        append text ".meas tran qa find v(q) at=[num [expr {[dict get $stimulus from] + $d0 + $pushout * abs($d0)}]]\n"
    }
    append text ".meas tran qe find v(q) at=[num [dict get $stimulus end]]\n"
    append text ".control\n"
    foreach osdi {psp103.osdi psp103_nqs.osdi} {
        append text "pre_osdi [file join $kit libs.tech ngspice osdi $osdi]\n"
    }
    append text "set num_threads=1\n.endc\n.end\n"
    return $text
}

# Whether the values of a run of ROW pass: the output past the middle where
# it must have crossed, and at its end within the share of VDD of LEVEL.
proc passes {row values vdd level} {
    global end_share
    lassign $row cell check pin to side q_to load
    set mid [expr {0.5 * $vdd}]
    set band [expr {[dict get $end_share $check] * $vdd}]
    set qa [dict get $values qa]
    set qe [dict get $values qe]
    if {$q_to} {return [expr {$qa > $mid && $qe > $level - $band}]}
    return [expr {$qa < $mid && $qe < $level + $band}]
}

# Level Q settles to in ROW: the rail for a setup, the weakest steady level of
# the leakage run (build/lib/CELL.txt) for a pulse.
proc row_level {row vdd levels} {
    lassign $row cell check pin to side q_to load
    if {$check eq "setup"} {return [expr {$q_to * $vdd}]}
    lassign [dict get $levels $cell] low high
    return [expr {$q_to ? $high : $low}]
}

# Highest low and lowest high of Q at CORNER in a levels file of make lib.
proc read_levels {path corner} {
    if {![file readable $path]} {error "$path is missing (make lib writes it)"}
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        if {[lindex $line 0] ne $corner || [lindex $line 1] ne "Q"} continue
        lassign $line - - low high
        if {![string is double -strict $low] || ![string is double -strict $high]} {
            error "$path:$number: cannot read \"$line\""
        }
        return [list $low $high]
    }
    error "$path has no line for Q at $corner"
}

# One halving step of a search {lo hi}, given whether its middle passed.
proc halve {search passed} {
    lassign $search lo hi
    set middle [expr {($lo + $hi) / 2}]
    return [expr {$passed ? [list $lo $middle] : [list $middle $hi]}]
}

# Run one deck for each of DECKS (name -> text) under FOLDER; values name -> dict.
proc run_decks {folder decks names} {
    set jobs {}
    dict for {name text} $decks {
        lappend jobs [dict create name $name folder [file join $folder $name] deck $text]
    }
    set logs [::gusset::char::pool_run $jobs]
    set out [dict create]
    dict for {name text} $decks {
        dict set out $name [::gusset::char::values [dict get $logs $name] $names $name]
    }
    return $out
}

# Measure every row at CORNER: a list of dicts with the row, the figure the
# cell needs (s), the Liberty's (s), the verdict and whether they agree.
proc measure {corner_name library_path netlists lib_dir folder} {
    global root
    set corner ""
    foreach stated [::gusset::corners_read [file join $root signoff gusset.limits.toml]] {
        if {[dict get $stated name] eq $corner_name} {set corner $stated}
    }
    if {$corner eq ""} {error "no corner $corner_name in signoff/gusset.limits.toml"}
    if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set plan [measure_plan $corner $library_path $netlists $lib_dir]
    set plan [search $plan $corner $kit $folder]

    # figures
    set out {}
    foreach item $plan {
        lassign [dict get $item search] lo hi
        set needed [expr {[dict get $item floor] ? $lo : $hi}]
        set liberty [dict get $item liberty]
        lappend out [dict create row [dict get $item row] needed $needed liberty $liberty \
            verdict [verdict $needed $liberty] agrees [agrees $needed $liberty] floor [dict get $item floor]]
    }
    return $out
}

# Each row's Liberty figure, netlist, ports, level and bracket at CORNER.
proc measure_plan {corner library_path netlists lib_dir} {
    global rows brackets
    set library [::gusset::liberty_read $library_path]
    set plan {}
    set levels [dict create]
    foreach row $rows {
        set cell [lindex $row 0]
        set netlist [file join $netlists $cell.spice]
        set ports [::gusset::char::extracted_ports $netlist $cell]
        if {![dict exists $levels $cell]} {
            dict set levels $cell [read_levels [file join $lib_dir $cell.txt] [dict get $corner name]]
        }
        set search [dict get $brackets [lindex $row 1]]
        if {[lindex $search 0] eq "ramp"} {lset search 0 [ramp [lindex [row_slews $row] 1]]}
        lappend plan [dict create row $row netlist $netlist ports $ports \
            liberty [liberty_figure $library_path $library $row] \
            level [row_level $row [dict get $corner vdd] $levels] search $search]
    }
    return $plan
}

# The search of every row of PLAN, all rows side by side: the reference delay
# at the widest margin, both ends of each bracket, then the halving steps.
# Returns PLAN with each row's d0, floor and final bracket.
proc search {plan corner kit folder} {
    global steps
    set vdd [dict get $corner vdd]

    # the reference delay at the widest margin
    say "[dict get $corner name]: [llength $plan] rows, reference delays"
    set decks [dict create]
    set k 0
    foreach item $plan {
        dict set decks r$k [deck [dict get $item row] $corner $kit [dict get $item netlist] [dict get $item ports] \
            [lindex [dict get $item search] 1]]
        incr k
    }
    set values [run_decks [file join $folder reference] $decks {d0 qe}]
    set k 0
    foreach item $plan {
        lset plan $k [dict set item d0 [dict get $values r$k d0]]
        incr k
    }

    # both ends of each bracket, then the halving steps
    for {set step -1} {$step <= $steps} {incr step} {
        set decks [dict create]
        set k 0
        foreach item $plan {
            lassign [dict get $item search] lo hi
            set t [expr {$step < 0 ? $hi : ($step == 0 ? $lo : ($lo + $hi) / 2)}]
            dict set decks p$k [deck [dict get $item row] $corner $kit [dict get $item netlist] [dict get $item ports] \
                $t [dict get $item d0]]
            incr k
        }
        set values [run_decks [file join $folder step$step] $decks {qa qe}]
        set k 0
        foreach item $plan {
            set passed [passes [dict get $item row] [dict get $values p$k] $vdd [dict get $item level]]
            if {$step < 0 && !$passed} {
                error "[dict get $item row]: the cell fails even at the widest margin"
            }
            if {$step == 0} {
                dict set item floor $passed
            } elseif {$step > 0 && ![dict get $item floor]} {
                dict set item search [halve [dict get $item search] $passed]
            }
            lset plan $k $item
            incr k
        }
        if {$step >= 0} {say "[dict get $corner name]: step $step of $steps"}
    }
    return $plan
}

# The worst figure of each cell, check, load and pair of slews over its rows
# (the data moves the Liberty's one figure must cover): a list of dicts cell
# check load slews needed liberty agrees, in the order the groups first
# appear. A setup's data moves have tables of their own, so each is a group.
proc group_worst {results} {
    set groups [dict create]
    foreach result $results {
        set row [dict get $result row]
        lassign $row cell check pin to side q_to load
        set slews [row_slews $row]
        set key [list $cell $check $load $slews]
        if {$check eq "setup"} {lappend key $pin $to}
        if {![dict exists $groups $key] || [dict get $result needed] > [dict get $groups $key needed]} {
            dict set groups $key [dict create cell $cell check $check load $load slews $slews \
                needed [dict get $result needed] liberty [dict get $result liberty]]
        }
    }
    set out {}
    dict for {key group} $groups {
        lappend out [dict set group agrees [agrees [dict get $group needed] [dict get $group liberty]]]
    }
    return $out
}

# A line of the report for RESULT.
proc report_line {result} {
    lassign [dict get $result row] cell check pin to side q_to load
    set what [expr {$check eq "setup" ? "setup of $pin [expr {$to ? "rising" : "falling"}]" : "least pulse, $pin [expr {$to ? "rising" : "falling"}]"}]
    set needed [format %.1f [expr {[dict get $result needed] * 1e12}]]
    if {[dict get $result floor]} {set needed "<= $needed"}
    lassign [row_slews [dict get $result row]] data_slew clock_slew
    return [format "%-20s %-26s %4.1f fF  slews %4.2f %4.2f ns  Liberty %6.1f ps  needs %8s ps  %s" $cell $what \
        [expr {$load * 1000}] $data_slew $clock_slew [expr {[dict get $result liberty] * 1e12}] $needed \
        [dict get $result verdict]]
}

proc main {argv} {
    global root
    if {[llength $argv] ni {1 2}} {error "usage: tclsh bench/constraints.tcl tt|ss ?LIBERTY?"}
    lassign $argv corner library
    if {$library eq ""} {set library [file join $root lib gusset_$corner.lib]}
    set folder [file join $root build bench constraints $corner]
    file delete -force $folder
    set results [measure $corner $library [file join $root build extracted] [file join $root build lib] $folder]
    set failed 0
    foreach result $results {
        say [report_line $result]
        if {[dict get $result verdict] ne "holds"} {incr failed}
    }
    say "$corner: $failed of [llength $results] rows need more than the Liberty states"
    set apart 0
    foreach group [group_worst $results] {
        if {[dict get $group agrees]} continue
        incr apart
        say [format "%s %s at %.1f fF, slews %s ns: the worst row needs %.1f ps, the Liberty states %.1f ps" \
            [dict get $group cell] [dict get $group check] [expr {[dict get $group load] * 1000}] \
            [join [dict get $group slews] { and }] [expr {[dict get $group needed] * 1e12}] \
            [expr {[dict get $group liberty] * 1e12}]]
    }
    say "$corner: $apart of [llength [group_worst $results]] worst figures differ from the Liberty by more than the tolerance"
    return [expr {$failed > 0 || $apart > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} status]} {
        puts stderr "constraints: $status"
        exit 1
    }
    exit $status
}
