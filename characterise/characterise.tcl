# characterise: runs of one cell and their results

namespace eval ::gusset::char {}

# Side states and senses of each arc from a data pin: a list of
# {pin out sense sides}, with SIDES the side dicts of that sense.
proc ::gusset::char::data_arcs {info} {
    set data [dict get $info data]
    set out {}
    foreach o [dict get $info outputs] {
        set fn [dict get $info fn,$o]
        foreach pin $data {
            set by_sense [dict create]
            foreach {side sense} [pin_arcs $fn $data $pin] {dict lappend by_sense $sense $side}
            dict for {sense sides} $by_sense {lappend out [list $pin $o $sense $sides]}
        }
    }
    return $out
}

# Arcs of a latch's preset and clear: a list of {pin out to level side}, one
# for each data pin and side assignment under which PIN moving to TO forces
# OUT to LEVEL while the latch holds.
proc ::gusset::char::force_arcs {info} {
    if {[dict get $info kind] ne "latch"} {return {}}
    set data [dict get $info data]
    set out {}
    foreach o [dict get $info outputs] {
        foreach {key level} {preset 1 clear 0} {
            set table [dict get $info $key,$o]
            foreach pin $data {
                set others [lmap net $data {expr {$net eq $pin ? [continue] : $net}}]
                foreach side [vectors $others] {
                    foreach to {0 1} {
                        set before [table_at $table $data [dict merge $side [dict create $pin [expr {!$to}]]]]
                        set after [table_at $table $data [dict merge $side [dict create $pin $to]]]
                        if {!$before && $after} {lappend out [list $pin $o $to $level $side]}
                    }
                }
            }
        }
    }
    return $out
}

# Old and new data vectors for an edge or pulse: NEW sets the output O (the
# first by default) high and OLD differs from it in one pin and sets it low.
# For a latch, only moves that the latch holds through at its hold level are
# taken.
proc ::gusset::char::old_new {info {o ""}} {
    set moves [clock_moves $info $o]
    if {![llength $moves]} {
        if {$o eq ""} {set o [lindex [dict get $info outputs] 0]}
        error "characterise: no data move sets $o through the clock"
    }
    return [lindex $moves 0]
}

# Every direction in which the clock can move the output O: a list of {old
# new}, the first data move found that sets O high, then the first that sets
# it low, as old_new takes them.
proc ::gusset::char::clock_moves {info {o ""}} {
    set data [dict get $info data]
    if {$o eq ""} {set o [lindex [dict get $info outputs] 0]}
    set fn [dict get $info fn,$o]
    set out {}
    foreach want {1 0} {
        set found ""
        foreach new [vectors $data] {
            if {[table_at $fn $data $new] != $want} continue
            foreach pin $data {
                set old [dict merge $new [dict create $pin [expr {![dict get $new $pin]}]]]
                if {[table_at $fn $data $old] == $want} continue
                if {[dict get $info kind] eq "latch" && ![holds_move $info $old $new $o]} continue
                set found [list $old $new]
                break
            }
            if {$found ne ""} break
        }
        if {$found ne ""} {lappend out $found}
    }
    return $out
}

# Whether a latch that holds the output of OLD keeps it while the data move to NEW.
proc ::gusset::char::holds_move {info old new {o ""}} {
    set stages [dict get $info stages]
    set clock [dict get $info clock]
    set enable [dict get $info enable]
    if {$o eq ""} {set o [lindex [dict get $info outputs] 0]}
    set state [start_state $stages 0]
    set state [settle $stages [dict merge $old [dict create $clock $enable]] $state]
    set state [settle $stages [dict merge $old [dict create $clock [expr {!$enable}]]] $state]
    set q [dict get $state $o]
    set state [settle $stages [dict merge $new [dict create $clock [expr {!$enable}]]] $state]
    return [expr {[dict get $state $o] == $q}]
}

# The delay-arc and pin runs of CTX (one corner): a list of jobs, each with a
# kind for the results.
proc ::gusset::char::plan_arcs {ctx folder} {
    set info [dict get $ctx info]
    set corner [dict get $ctx corner name]
    set jobs {}
    set n 0
    # delay arcs: the clock's edge, then the data pins of a latch or gate
    if {[dict get $info kind] ne "combinational"} {
        foreach o [dict get $info outputs] {
            lassign [old_new $info $o] old new
            set arc [dict create type edge pin [dict get $info clock] out $o old $old new $new sense non_unate]
            set job [arc_job $ctx $arc $corner.arc$n]
            lappend jobs [dict merge $job [dict create kind arc group $n]]
            incr n
        }
    }
    if {[dict get $info kind] ne "register"} {
        foreach entry [data_arcs $info] {
            lassign $entry pin out sense sides
            foreach side $sides {
                set arc [dict create type combinational pin $pin out $out side $side sense $sense]
                set job [arc_job $ctx $arc $corner.arc$n]
                lappend jobs [dict merge $job [dict create kind arc group [list $pin $out $sense]]]
                incr n
            }
        }
        foreach entry [force_arcs $info] {
            lassign $entry pin out to level side
            set arc [dict create type preset pin $pin out $out side $side to $to level $level]
            set job [arc_job $ctx $arc $corner.arc$n]
            lappend jobs [dict merge $job [dict create kind arc group [list $pin $out force $level $to]]]
            incr n
        }
    }

    # pins
    set inputs [dict get $info data]
    if {[dict get $info clock] ne ""} {lappend inputs [dict get $info clock]}
    foreach pin $inputs {
        lappend jobs [dict merge [pin_job $ctx $pin $corner.pin$n] [dict create kind pin]]
        incr n
    }
    return [lmap job $jobs {dict set job folder [file join $folder [dict get $job name]]}]
}

# The setup, hold and pulse-width runs of CTX, whose max_loads (out -> pF)
# bound the loads of the setups and pulse widths. A hold is taken at the
# least load: a heavier output only moves later, away from the held level.
proc ::gusset::char::plan_constraints {ctx folder} {
    set info [dict get $ctx info]
    if {[dict get $info kind] eq "combinational"} {return {}}
    set corner [dict get $ctx corner name]
    set o [lindex [dict get $info outputs] 0]
    set setup_loads [constraint_loads setup [dict get $ctx least $o] [dict get $ctx max_loads $o]]
    set pulse_loads [constraint_loads pulse [dict get $ctx least $o] [dict get $ctx max_loads $o]]
    set least [lindex [output_loads [dict get $ctx least $o]] 0]
    set jobs {}
    set n 0
    foreach entry [data_arcs $info] {
        lassign $entry pin out sense sides
        if {$out ne $o} continue
        set side [lindex $sides 0]
        foreach to {1 0} {
            if {[dict get $info kind] eq "latch"} {
                set old [dict merge $side [dict create $pin [expr {!$to}]]]
                set new [dict merge $side [dict create $pin $to]]
                if {![holds_move $info $old $new]} continue
            }
            foreach load $setup_loads {
                lappend jobs [dict merge [constraint_job $ctx setup $pin $to $side $load $corner.setup$n] \
                    [dict create kind constraint]]
                incr n
            }
            lappend jobs [dict merge [constraint_job $ctx hold $pin $to $side $least $corner.hold$n] \
                [dict create kind constraint]]
            incr n
        }
    }

    # pulse widths, for each way the clock moves the output
    set levels [expr {[dict get $info kind] eq "register" ? {1 0} : [list [dict get $info enable]]}]
    foreach level $levels {
        foreach move [clock_moves $info] {
            lassign $move old new
            foreach load $pulse_loads {
                lappend jobs [dict merge [pulse_job $ctx $level $old $new $load $corner.pulse$n] [dict create kind pulse]]
                incr n
            }
        }
    }
    return [lmap job $jobs {dict set job folder [file join $folder [dict get $job name]]}]
}

# The leakage runs of CTX: one operating point a state. They run first, as the
# levels they find bound the outputs of the constraint runs.
proc ::gusset::char::plan_leakage {ctx folder} {
    set corner [dict get $ctx corner name]
    set jobs {}
    set n 0
    foreach state [leakage_states [dict get $ctx info]] {
        lappend jobs [dict merge [leakage_job $ctx $state $corner.leakage$n] [dict create kind leakage]]
        incr n
    }
    return [lmap job $jobs {dict set job folder [file join $folder [dict get $job name]]}]
}

# Output levels from leakage results: a dict out -> {highest_low lowest_high} (V).
proc ::gusset::char::steady_levels {info leakage vdd} {
    set out [dict create]
    foreach o [dict get $info outputs] {
        dict set out $o [::gusset::output_levels $leakage $o $vdd]
    }
    return $out
}

# Characterise CELL from its transistor netlist NETLIST_PATH (for its logic)
# and its extracted netlist EXTRACTED (simulated), at each corner of CORNERS
# (dicts name process vdd temp). Runs go in OUT/CELL/. Returns a dict corner ->
# result (see assemble), with the time taken under "seconds".
proc ::gusset::char::cell_run {cell netlist_path extracted corners out kit} {
    set started [clock milliseconds]
    set netlist [::gusset::netlist_read $netlist_path]
    if {[dict get $netlist cell] ne $cell} {
        error "characterise: $netlist_path holds .subckt [dict get $netlist cell], not $cell"
    }
    set info [read_cell $netlist]
    set ports [extracted_ports $extracted $cell]
    if {$ports ne [dict get $netlist ports]} {
        error "characterise: $extracted has ports \"$ports\", and $netlist_path \"[dict get $netlist ports]\""
    }
    set least [dict create]
    foreach o [dict get $info outputs] {
        # the stated least load, in fF in the netlist, in pF here
        set load 0
        if {[dict exists $netlist notes loads $o]} {set load [expr {[dict get $netlist notes loads $o] * 1e-3}]}
        dict set least $o $load
    }
    set contexts [dict create]
    foreach corner $corners {
        dict set contexts [dict get $corner name] [dict create cell $cell ports $ports extracted $extracted kit $kit \
            corner $corner info $info least $least]
    }
    set folder [file join $out $cell]

    # operating points first, whose output levels bound the constraint runs
    set jobs {}
    dict for {name ctx} $contexts {lappend jobs {*}[plan_leakage $ctx $folder]}
    set logs [pool_run $jobs]
    dict for {name ctx} $contexts {
        set leakage [lmap job [corner_jobs $jobs $name] {leakage_result $ctx $job [dict get $logs [dict get $job name]]}]
        dict set contexts $name levels [steady_levels $info $leakage [dict get $ctx corner vdd]]
    }

    # delay arcs and pins, whose slews set each output's max_capacitance
    set phase {}
    dict for {name ctx} $contexts {lappend phase {*}[plan_arcs $ctx $folder]}
    set logs [dict merge $logs [pool_run $phase]]
    lappend jobs {*}$phase
    dict for {name ctx} $contexts {
        dict set contexts $name max_loads [arc_max_loads $ctx [corner_jobs $phase $name] $logs]
    }

    # setups, holds and pulse widths over the loads up to max_capacitance
    set phase {}
    dict for {name ctx} $contexts {lappend phase {*}[plan_constraints $ctx $folder]}
    set logs [dict merge $logs [pool_run $phase]]
    lappend jobs {*}$phase

    set results [dict create]
    dict for {name ctx} $contexts {
        dict set results $name [assemble $ctx [corner_jobs $jobs $name] $logs]
    }
    dict set results seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set results runs [llength $jobs]
    return $results
}

# The jobs of JOBS that belong to corner NAME.
proc ::gusset::char::corner_jobs {jobs name} {
    return [lmap job $jobs {expr {[string match $name.* [dict get $job name]] ? $job : [continue]}}]
}

# Each output's max_capacitance from the arc runs of one corner: out -> pF.
proc ::gusset::char::arc_max_loads {ctx jobs logs} {
    set timing {}
    foreach job $jobs {
        if {[dict get $job kind] ne "arc"} continue
        lappend timing [dict create out [dict get $job arc out] tables \
            [arc_tables $ctx $job [dict get $logs [dict get $job name]]]]
    }
    set out [dict create]
    foreach o [dict get $ctx info outputs] {
        set loads [output_loads [dict get $ctx least $o]]
        dict set out $o [max_load [dict create timing $timing] $o $loads]
    }
    return $out
}

# Port order of the .subckt CELL in an extracted netlist.
proc ::gusset::char::extracted_ports {path cell} {
    if {![file readable $path]} {
        error "characterise: $path is missing (signoff extract writes it)"
    }
    foreach record [::gusset::spice_records $path] {
        set words [regexp -all -inline {\S+} [lindex $record 1]]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "characterise: $path holds no .subckt $cell"
}

# Results of one corner's runs: a dict
#   info      the cell's logic (read_cell)
#   timing    list of dicts: pin out type sense when tables
#   checks    list of dicts: pin type (setup or hold) rise fall, each a dict
#             load -> values over data and clock slews, or ""
#   pulse     dict level -> load -> values over the clock slews
#   pins      dict pin -> pin_results
#   leakage   list of {when power_nW levels}
proc ::gusset::char::assemble {ctx jobs logs} {
    set info [dict get $ctx info]
    set groups [dict create]
    set checks [dict create]
    set pulse [dict create]
    set pins [dict create]
    set leakage {}
    set floors {}
    foreach job $jobs {
        set text [dict get $logs [dict get $job name]]
        switch -- [dict get $job kind] {
            arc {
                dict lappend groups [dict get $job group] \
                    [list [dict get $job arc] [arc_tables $ctx $job $text] [dict get $job loads]]
            }
            constraint {
                # side states of one pin and check keep their worst
                set key [list [list [dict get $job pin] [dict get $job check]] [dict get $job to] [dict get $job load]]
                keep_worst checks $key [bisection_values $job $text floors]
            }
            pulse {
                # and the data moves of a pulse
                keep_worst pulse [list [dict get $job level] [dict get $job load]] [bisection_values $job $text floors]
            }
            pin {dict set pins [dict get $job pin] [pin_results $ctx $job $text]}
            leakage {lappend leakage [leakage_result $ctx $job $text]}
        }
    }
    set timing {}
    dict for {group entries} $groups {
        lassign [lindex $entries 0] arc - loads
        set tables [table_worst [lmap entry $entries {lindex $entry 1}]]
        if {[dict get $arc type] eq "edge"} {
            set level [expr {[dict get $info kind] eq "register" ? [dict get $info edge] : [dict get $info enable]}]
            set type [expr {$level ? "rising_edge" : "falling_edge"}]
            lappend timing [dict create pin [dict get $arc pin] out [dict get $arc out] type $type \
                sense non_unate when "" tables $tables loads $loads]
            continue
        }
        if {[lindex $group 2] eq "force"} {
            lassign $group pin out - level to
            set type [expr {$level ? "preset" : "clear"}]
            set sense [expr {$level == $to ? "positive_unate" : "negative_unate"}]
            lappend timing [dict create pin $pin out $out type $type sense $sense when "" tables $tables \
                loads $loads]
            continue
        }
        lassign $group pin out sense
        lappend timing [dict create pin $pin out $out type combinational sense ${sense}_unate \
            when [arc_when $info $pin $out $sense] tables $tables loads $loads]
    }
    # a preset or clear also acts while the latch is open: its table is the
    # slower of the two
    set timing [lmap entry $timing {
        if {[dict get $entry type] in {preset clear}} {
            set dir [expr {[dict get $entry type] eq "preset" ? "rise" : "fall"}]
            foreach open $timing {
                if {[dict get $open type] ne "combinational" || [dict get $open pin] ne [dict get $entry pin]
                    || [dict get $open out] ne [dict get $entry out] || [dict get $open loads] ne [dict get $entry loads]} continue
                set names [list cell_$dir ${dir}_transition ${dir}_power]
                if {![dict exists $open tables cell_$dir]} continue
                dict set entry tables [table_worst [list [dict get $entry tables] [dict filter [dict get $open tables] key {*}$names]]]
            }
        }
        set entry
    }]
    set check_list {}
    dict for {key by_to} $checks {
        lassign $key pin check
        set edge [expr {[dict get $info kind] eq "register" ? [dict get $info edge] : ![dict get $info enable]}]
        set type ${check}_[expr {$edge ? "rising" : "falling"}]
        set rise [expr {[dict exists $by_to 1] ? [dict get $by_to 1] : ""}]
        set fall [expr {[dict exists $by_to 0] ? [dict get $by_to 0] : ""}]
        lappend check_list [dict create pin $pin type $type rise $rise fall $fall]
    }
    return [dict create info $info timing $timing checks $check_list pulse $pulse pins $pins \
        leakage $leakage corner [dict get $ctx corner] floors $floors]
}

# Keep in the dict in VAR, at the keys KEYS, the pointwise greatest of VALUES
# and what it holds there.
proc ::gusset::char::keep_worst {var keys values} {
    upvar 1 $var kept
    if {[dict exists $kept {*}$keys]} {
        set values [lmap a $values b [dict get $kept {*}$keys] {expr {max($a, $b)}}]
    }
    dict set kept {*}$keys $values
}

# Pointwise worst of several arc tables over side states: the greatest delay
# and transition, the mean energy.
proc ::gusset::char::table_worst {list} {
    set out [lindex $list 0]
    foreach name [dict keys $out] {
        set rows [lmap tables $list {dict get $tables $name}]
        set merged {}
        set count [llength [lindex $rows 0]]
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            set width [llength [lindex $rows 0 $i]]
            for {set j 0} {$j < $width} {incr j} {
                set values [lmap table $rows {lindex $table $i $j}]
                if {[string match *_power $name]} {
                    lappend row [mean $values]
                } else {
                    lappend row [tcl::mathfunc::max {*}$values]
                }
            }
            lappend merged $row
        }
        dict set out $name $merged
    }
    return $out
}

# The when condition of an arc: "" where all its side states have one sense,
# else the side states of SENSE as an expression of the other data pins.
proc ::gusset::char::arc_when {info pin out sense} {
    set data [dict get $info data]
    set fn [dict get $info fn,$out]
    set others [lmap net $data {expr {$net eq $pin ? [continue] : $net}}]
    set senses {}
    set table {}
    set arcs [pin_arcs $fn $data $pin]
    foreach side [vectors $others] {
        set mine 0
        foreach {s v} $arcs {
            if {$s eq $side} {
                if {$v ni $senses} {lappend senses $v}
                if {$v eq $sense} {set mine 1}
            }
        }
        lappend table $mine
    }
    if {[llength $senses] < 2} {return ""}
    return [expression $table $others]
}
