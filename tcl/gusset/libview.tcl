# Liberty view

namespace eval ::gusset {
    # where the specification states the corners
    variable corners_file signoff/gusset.limits.toml
}

# The [[corner]] tables of a TOML file: a list of dicts with name, process,
# vdd and temp. Only the keys of a table and simple values are read; a line
# that is none of these is an error naming file and line.
proc ::gusset::corners_read {path} {
    if {![file readable $path]} {error "gusset: corner file $path is missing"}
    set corners {}
    set current ""
    set number 0
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        incr number
        set text [string trim [regsub {\s+#.*$} $line ""]]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {[string index $text 0] eq "\["} {
            if {$current ne ""} {lappend corners $current}
            set current [expr {$text eq "\[\[corner\]\]" ? [dict create where "$path:$number"] : ""}]
            continue
        }
        if {$current eq ""} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "$path:$number: cannot read \"$text\""
        }
        if {[regexp {^"([^"]*)"$} $value -> inner]} {set value $inner}
        dict set current $key $value
    }
    if {$current ne ""} {lappend corners $current}
    set out {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {error "[dict get $corner where]: a \[\[corner\]\] without $key"}
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "[dict get $corner where]: $key = \"[dict get $corner $key]\" is no number"
            }
        }
        if {[dict get $corner vdd] <= 0} {error "[dict get $corner where]: vdd = [dict get $corner vdd] is not above 0"}
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "[dict get $corner where]: process = \"[dict get $corner process]\" is none of tt, ss, ff, sf, fs"
        }
        lappend out [dict filter $corner key name process vdd temp]
    }
    if {![llength $out]} {error "gusset: $path states no \[\[corner\]\]"}
    return $out
}

# Characterise CELL at CORNERS (names) and write each corner's library. The
# results are kept in OUT/lib/data/CELL.CORNER.tcl, and each library is
# written again from every cell kept there, in name order.
proc ::gusset::views_lib {cell netlist_path names out extracted corners_file} {
    variable kit
    if {![info exists kit] || $kit eq ""} {error "gusset views: -lib needs the kit (run gusset rules load KIT first)"}
    set stated [corners_read $corners_file]
    set corners {}
    foreach name $names {
        set found [lmap corner $stated {expr {[dict get $corner name] eq $name ? $corner : [continue]}}]
        if {![llength $found]} {
            error "gusset views: corner \"$name\" is not in $corners_file (it states [join [lmap c $stated {dict get $c name}] {, }])"
        }
        lappend corners [lindex $found 0]
    }
    set lef [file join $out lef $cell.lef]
    set area [lef_area $lef $cell]
    set results [char::cell_run $cell $netlist_path $extracted $corners [file join $out char] $kit]
    set data [file join $out lib data]
    file mkdir $data
    foreach corner $corners {
        set name [dict get $corner name]
        set channel [open [file join $data $cell.$name.tcl] w]
        puts $channel [list area $area result [dict get $results $name] seconds [dict get $results seconds]]
        close $channel
    }
    set report [list "# $cell: characterised at [join $names {, }] in [dict get $results seconds] s, [dict get $results runs] ngspice runs" \
        "# output levels in the states of the leakage run (V): highest low, lowest high"]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach port [dict get $results $name info outputs] {
            lassign [output_levels [dict get $results $name leakage] $port [dict get $corner vdd]] low high
            lappend report "$name $port [format %.4f $low] [format %.4f $high]"
        }
    }
    lappend report "# constraints at the least that the bench tries (a pulse as short as its ramps)"
    foreach corner $corners {
        foreach floor [dict get $results [dict get $corner name] floors] {lappend report "# $floor"}
    }
    lappend report "# leakage states left out, whose operating point loses the stated output level"
    foreach corner $corners {
        foreach entry [dict get $results [dict get $corner name] leakage] {
            if {![char::leakage_kept $entry]} {lappend report "# [lindex $entry 0] ([format %.1f [lindex $entry 1]] nW)"}
        }
    }
    set channel [open [file join $out lib $cell.txt] w]
    puts $channel [join $report \n]
    close $channel
    puts "gusset views: characterised $cell at [join $names {, }] in [dict get $results seconds] s ([dict get $results runs] ngspice runs)"
    set written {}
    foreach corner $corners {
        lappend written [library_write $corner [file join $out lib] "gusset views CELL -lib [join $names ,], for each cell"]
    }
    return $written
}

# Highest low and lowest high level of OUT over the states of a leakage run
# (list of {when power levels driven}) in which a network drives it, judged
# against the middle of VDD.
proc ::gusset::output_levels {leakage out vdd} {
    set low ""
    set high ""
    foreach entry $leakage {
        if {[llength $entry] > 3 && ![dict get [lindex $entry 3] $out]} continue
        set level [dict get [lindex $entry 2] $out]
        if {$level > $vdd / 2} {
            if {$high eq "" || $level < $high} {set high $level}
        } elseif {$low eq "" || $level > $low} {
            set low $level
        }
    }
    if {$low eq "" || $high eq ""} {error "gusset views: $out is not seen at both levels in the leakage run"}
    return [list $low $high]
}

# Area (um2) of CELL from the SIZE of its LEF.
proc ::gusset::lef_area {path cell} {
    if {![file readable $path]} {error "gusset views: $path is missing (gusset views $cell -lef writes it)"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "gusset views: $path has no SIZE"
    }
    return [expr {$width * $height}]
}

# Write DIR/gusset_CORNER.lib from every cell kept in DIR/data.
proc ::gusset::library_write {corner dir command} {
    set name [dict get $corner name]
    set lines [char::lib_header gusset_$name $corner $command]
    foreach path [lsort [glob -nocomplain -directory [file join $dir data] *.$name.tcl]] {
        set cell [file rootname [file rootname [file tail $path]]]
        set channel [open $path]
        set kept [read $channel]
        close $channel
        if {[catch {dict get $kept result} result] || [catch {dict get $kept area} area]} {
            error "gusset views: $path is no kept characterisation"
        }
        lappend lines {*}[char::lib_cell $cell $result $area]
    }
    lappend lines "\}"
    set path [file join $dir gusset_$name.lib]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "gusset views: wrote $path"
    return $path
}

# The specify block of CELL from the Liberty file LIBERTY: {source reason line...},
# with SOURCE "" and a REASON where there is none. Each delay, constraint and
# width is the table's entry at the lower middle index of each axis
# (index (n-1)/2: slew 0.05 ns and load 0.004 pF on the delay grid of
# characterise/grid.tcl, slew 0.01 ns on the constraint grid, and the same
# index of the load axis of a setup or pulse width), written as the Liberty
# prints it.
proc ::gusset::specify_lines {cell liberty outputs} {
    if {$liberty eq ""} {return [list "" "no Liberty file named"]}
    if {![file exists $liberty]} {return [list "" "$liberty does not exist yet"]}
    set library [liberty_read $liberty]
    set group [liberty_cell $library $cell]
    if {$group eq ""} {return [list "" "$liberty has no cell $cell"]}
    set data_source ""
    foreach kind {ff latch} {
        foreach state [liberty_groups $group $kind] {
            foreach key {next_state data_in} {
                if {[dict exists $state attrs $key]} {set data_source [specify_expression [dict get $state attrs $key]]}
            }
        }
    }
    set lines [list "" "  specify"]
    set checks {}
    foreach pin [liberty_groups $group pin] {
        set name [lindex [dict get $pin name] 0]
        foreach timing [liberty_groups $pin timing] {
            set attrs [dict get $timing attrs]
            set related [dict get $attrs related_pin]
            set type [expr {[dict exists $attrs timing_type] ? [dict get $attrs timing_type] : "combinational"}]
            set entry [dict create]
            foreach table [dict get $timing groups] {
                dict set entry [dict get $table type] [specify_entry $liberty $table]
            }
            switch -glob -- $type {
                combinational {
                    set sense [dict get $attrs timing_sense]
                    set arrow [dict get {positive_unate +=> negative_unate -=> non_unate =>} $sense]
                    set condition ""
                    if {[dict exists $attrs when]} {set condition "if ([specify_expression [dict get $attrs when]]) "}
                    lappend lines "    $condition\($related $arrow $name) = ([specify_pair $entry cell_rise cell_fall]);"
                }
                rising_edge - falling_edge {
                    set edge [expr {$type eq "rising_edge" ? "posedge" : "negedge"}]
                    lappend lines "    ($edge $related => ($name : $data_source)) = ([specify_pair $entry cell_rise cell_fall]);"
                }
                setup_* - hold_* {
                    set edge [expr {[string match *_rising $type] ? "posedge" : "negedge"}]
                    set check [lindex [split $type _] 0]
                    set values [dict values [dict filter $entry key rise_constraint fall_constraint]]
                    set worst [lindex [lsort -real -decreasing $values] 0]
                    dict set checks [list $edge $related $name] $check [format %.5g $worst]
                }
                min_pulse_width {
                    foreach {key edge} {rise_constraint posedge fall_constraint negedge} {
                        if {[dict exists $entry $key]} {lappend lines "    \$width($edge $name, [dict get $entry $key]);"}
                    }
                }
            }
        }
    }
    dict for {key pair} $checks {
        lassign $key edge clock pin
        foreach check {setup hold} {
            if {![dict exists $pair $check]} {error "$liberty: cell $cell has a $check without its pair on $pin"}
        }
        lappend lines "    \$setuphold($edge $clock, $pin, [dict get $pair setup], [dict get $pair hold]);"
    }
    lappend lines "  endspecify"
    return [list $liberty "" {*}$lines]
}

# One entry of a table group, at the lower middle index of each axis. A table
# with an index_3 holds a row over it for each pair of index_1 and index_2
# points.
proc ::gusset::specify_entry {path table} {
    set rows [liberty_values $path $table]
    if {[dict exists $table attrs index_3]} {
        set sizes [lmap key {index_1 index_2} {llength [split [lindex [dict get $table attrs $key] 0] ,]}]
        lassign $sizes first second
        if {$first * $second != [llength $rows]} {
            error "$path:[dict get $table line]: [dict get $table type] holds [llength $rows] rows, not $first x $second"
        }
        set i [expr {(($first - 1) / 2) * $second + ($second - 1) / 2}]
    } else {
        set i [expr {([llength $rows] - 1) / 2}]
    }
    set row [lindex $rows $i]
    set j [expr {([llength $row] - 1) / 2}]
    return [string trim [lindex $row $j]]
}

proc ::gusset::specify_pair {entry rise fall} {
    foreach key [list $rise $fall] {
        if {![dict exists $entry $key]} {
            set other [expr {$key eq $rise ? $fall : $rise}]
            dict set entry $key [dict get $entry $other]
        }
    }
    return "[dict get $entry $rise], [dict get $entry $fall]"
}

# A Liberty boolean expression in Verilog: & | ! and parentheses carry over,
# and a space or * between operands is an and, + an or.
proc ::gusset::specify_expression {text} {
    set text [string map {* & + |} $text]
    regsub -all {([A-Za-z0-9_\)])\s+([A-Za-z_!\(])} $text {\1 \& \2} text
    return $text
}
