# stages and diffusion chains

namespace eval ::gusset {
    variable chain_search_limit 20000
}

proc ::gusset::find {parentVar index} {
    upvar $parentVar parent
    while {[dict get $parent $index] != $index} {
        set index [dict get $parent $index]
    }
    return $index
}

# Split devices into channel-connected stages, in netlist order.
proc ::gusset::stages_of {devices} {
    set supplies {VDD VSS}
    set parent [dict create]
    set index 0
    foreach device $devices {
        dict set parent $index $index
        incr index
    }
    set owner [dict create]
    set index 0
    foreach device $devices {
        foreach net [list [dict get $device d] [dict get $device s]] {
            if {$net in $supplies} continue
            if {[dict exists $owner $net]} {
                set a [find parent [dict get $owner $net]]
                set b [find parent $index]
                if {$a != $b} {dict set parent [expr {max($a, $b)}] [expr {min($a, $b)}]}
            } else {
                dict set owner $net $index
            }
        }
        incr index
    }
    set groups [dict create]
    set index 0
    foreach device $devices {
        dict lappend groups [find parent $index] $device
        incr index
    }
    return [dict values $groups]
}

# Device orders that chain through shared source and drain nets. A chain
# continues only through a net shared with the previous device and an equal
# width, since a narrower gate beside a wider diffusion breaks Gat_d.
# Returns up to `keep` solutions of least breaks, each a list of
# {device left right} triples with "" marking a break.
proc ::gusset::chain_orders {devices keep} {
    variable chain_search_limit
    set count [llength $devices]
    if {!$count} {return [list {}]}
    set best_breaks 1e9
    set solutions {}
    set keys {}
    set visits 0
    set stack [list [list {} {} "" "" 0]]
    while {[llength $stack]} {
        set state [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        lassign $state used order end width breaks
        if {$breaks > $best_breaks} continue
        if {[llength $used] == $count} {
            if {$breaks < $best_breaks} {
                set best_breaks $breaks
                set solutions {}
                set keys {}
            }
            # orders that only swap fingers of one device count once
            set key [lmap step $order {
                if {$step eq ""} {string cat |} else {
                    lassign $step index left right
                    set device [lindex $devices $index]
                    list [device_owner $device] [dict get $device w] $left $right
                }
            }]
            if {[llength $solutions] < $keep && $key ni $keys} {
                lappend solutions $order
                lappend keys $key
            }
            continue
        }
        if {[incr visits] > $chain_search_limit} break
        set moves {}
        set index 0
        foreach device $devices {
            if {$index ni $used} {
                foreach {left right} [list [dict get $device s] [dict get $device d] [dict get $device d] [dict get $device s]] {
                    if {$end ne "" && $left eq $end && abs([dict get $device w] - $width) < 1e-9} {
                        lappend moves [list 0 $index $left $right]
                    } else {
                        lappend moves [list 1 $index $left $right]
                    }
                    if {$left eq $right} break
                }
            }
            incr index
        }
        # keep the search greedy: continuing moves are tried first
        foreach move [lsort -integer -decreasing -index 0 $moves] {
            lassign $move broken index left right
            set step [list $index $left $right]
            if {$broken && [llength $order]} {
                set next [concat $order [list ""] [list $step]]
            } else {
                set next [concat $order [list $step]]
            }
            lappend stack [list [concat $used $index] $next $right \
                [dict get [lindex $devices $index] w] [expr {$breaks + ($broken && [llength $order])}]]
        }
    }
    if {![llength $solutions]} {
        error "gusset synth: no diffusion order found for [llength $devices] devices"
    }
    return [lmap order $solutions {
        lmap step $order {
            if {$step eq ""} {list} else {
                lassign $step index left right
                list [lindex $devices $index] $left $right
            }
        }
    }]
}

proc ::gusset::gate_sequence {order} {
    return [lmap step $order {
        if {![llength $step]} {string cat |} else {dict get [lindex $step 0] g}
    }]
}

# Slots of one row for a chain order starting at a column.
proc ::gusset::row_slots {order column} {
    set slots {}
    set previous_right ""
    foreach step $order {
        if {![llength $step]} {
            incr column 2
            set previous_right ""
            continue
        }
        lassign $step device left right
        if {$previous_right eq ""} {
            lappend slots [list contact $column $left [dict get $device w]]
        }
        lappend slots [list gate [expr {$column + 1}] $device]
        lappend slots [list contact [expr {$column + 2}] $right [dict get $device w]]
        incr column 2
        set previous_right $right
    }
    return [list $slots $column]
}

proc ::gusset::reverse_order {order} {
    set result {}
    foreach step [lreverse $order] {
        if {![llength $step]} {
            lappend result {}
        } else {
            lassign $step device left right
            lappend result [list $device $right $left]
        }
    }
    return $result
}

# Sum of the column spans of every net that the slots touch.
proc ::gusset::span_cost {spans slots {heavy {}}} {
    foreach slot $slots {
        lassign $slot kind column item
        set net [expr {$kind eq "gate" ? [dict get $item g] : $item}]
        if {$net in {VDD VSS}} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $column)}] [expr {max($high, $column)}]]
        } else {
            dict set spans $net [list $column $column]
        }
    }
    set total 0
    dict for {net range} $spans {
        set weight [expr {$net in $heavy ? 6 : 1}]
        set total [expr {$total + $weight * ([lindex $range 1] - [lindex $range 0])}]
    }
    return [list $total $spans]
}

# Lay the stages of a cell out on the column grid. Contacts sit on even
# columns and gates on odd ones; a diffusion break leaves one odd column
# empty. Each stage has a few options (chain orders and their directions);
# the options are chosen stage by stage, for a fixed count of rounds, to
# keep the nets short and one gate order in both rows. Nets listed as heavy
# (dynamic nodes) count six times. Returns the best placement.
proc ::gusset::place_columns {stages {heavy {}} {crossing {}}} {
    return [lindex [column_placements $stages $heavy $crossing 1] 0]
}

# Up to `count` distinct placements, best first. A column whose rows carry
# different gates needs two gate contacts; where the gap cannot stack them
# (crossing holds the template's figures) the column costs much more, and
# the stage also gets options with a break in one row before each such
# gate, which moves the two gates to columns of their own.
proc ::gusset::column_placements {stages heavy crossing count} {
    set options {}
    foreach stage $stages {
        set orders [dict create]
        foreach type {n p} {
            set members [lmap device $stage {
                if {[dict get $device type] ne $type} continue
                set device
            }]
            dict set orders $type [chain_orders $members 8]
        }
        set choices {}
        foreach north [dict get $orders n] {
            foreach south [dict get $orders p] {
                foreach flip_n {0 1} {
                    foreach flip_p {0 1} {
                        set order_n [expr {$flip_n ? [reverse_order $north] : $north}]
                        set order_p [expr {$flip_p ? [reverse_order $south] : $south}]
                        lappend choices [list $order_n $order_p [gate_matches $order_n $order_p]]
                    }
                }
            }
        }
        foreach choice $choices {
            lassign $choice order_n order_p
            if {![llength [crossings $order_n $order_p $crossing]]} continue
            foreach type {n p} {
                set variant [separate_crossings $order_n $order_p $crossing $type]
                if {$variant ne ""} {lappend choices $variant}
            }
        }
        lappend options $choices
    }

    # descent over the stages, keeping every placement it costs
    set choice [lrepeat [llength $stages] 0]
    set best [placement_cost $options $choice $heavy $crossing]
    set seen [dict create $choice $best]
    for {set round 0} {$round < 4} {incr round} {
        set improved 0
        for {set index 0} {$index < [llength $options]} {incr index} {
            set option_count [llength [lindex $options $index]]
            for {set option 0} {$option < $option_count} {incr option} {
                set trial [lreplace $choice $index $index $option]
                if {[dict exists $seen $trial]} {
                    set cost [dict get $seen $trial]
                } else {
                    set cost [placement_cost $options $trial $heavy $crossing]
                    dict set seen $trial $cost
                }
                if {[lindex $cost 0] < [lindex $best 0]} {
                    set best $cost
                    set choice $trial
                    set improved 1
                }
            }
        }
        if {!$improved} break
    }

    # distinct placements by cost; lsort is stable, so equals stay in the order found
    set ranked [lsort -real -index 0 [dict values $seen]]
    set result {}
    set keys {}
    foreach entry $ranked {
        set rows [lindex $entry 1]
        set key [rows_key $rows]
        if {$key in $keys} continue
        lappend result $rows
        lappend keys $key
        if {[llength $result] >= $count} break
    }
    return $result
}

# Rows with each finger named by its device, so that placements that only
# swap fingers of one device compare equal.
proc ::gusset::rows_key {rows} {
    return [lmap type {n p} {
        lmap slot [dict get $rows $type] {
            lassign $slot kind column item
            if {$kind eq "contact"} {set slot} else {
                list gate $column [device_owner $item] [dict get $item g] [dict get $item w] [dict get $item l]
            }
        }
    }]
}

# The netlist device that a finger belongs to.
proc ::gusset::device_owner {device} {
    return [expr {[dict exists $device parent] ? [dict get $device parent] : [dict get $device name]}]
}

proc ::gusset::gate_matches {order_n order_p} {
    set matches 0
    foreach a [gate_sequence $order_n] b [gate_sequence $order_p] {
        if {$a eq $b && $a ne "|"} {incr matches}
    }
    return $matches
}

# Gate columns of two rows whose gates differ and whose two contacts the
# gap cannot stack, as {column nmos_slot pmos_slot}.
proc ::gusset::crossings {order_n order_p crossing} {
    if {![dict size $crossing]} {return {}}
    set gates [dict create]
    foreach type {n p} order [list $order_n $order_p] {
        foreach slot [lindex [row_slots $order 0] 0] {
            if {[lindex $slot 0] eq "gate"} {dict set gates $type,[lindex $slot 1] $slot}
        }
    }
    set result {}
    dict for {key slot_n} $gates {
        lassign [split $key ,] type column
        if {$type ne "n" || ![dict exists $gates p,$column]} continue
        set slot_p [dict get $gates p,$column]
        set device_n [lindex $slot_n 2]
        set device_p [lindex $slot_p 2]
        if {[dict get $device_n g] eq [dict get $device_p g]} continue
        if {![stack_fits [dict get $device_n w] [dict get $device_p w] $crossing]} {
            lappend result [list $column $slot_n $slot_p]
        }
    }
    return [lsort -integer -index 0 $result]
}

# The template's figures for stacking two gate contacts in one column:
# each contact's reach from its device and the room between the two.
proc ::gusset::gate_stack {template} {
    return [dict create nmos_bottom [dict get $template nmos_bottom] pmos_top [dict get $template pmos_top] \
        reach [expr {[rule Cnt_e] + [rule Cnt_a] / 2.0}] \
        room [expr {max([rule Cnt_a] + 2 * [rule Cnt_d] + [rule Gat_b], [rule Cnt_a] + [rule M1_b])}]]
}

# Whether the gap between an NMOS and a PMOS of these widths holds two
# gate contacts one above the other.
proc ::gusset::stack_fits {width_n width_p crossing} {
    dict with crossing {
        set low [snap_up [expr {$nmos_bottom + $width_n + $reach}]]
        set high [snap_down [expr {$pmos_top - $width_p - $reach}]]
    }
    return [expr {$high - $low >= [dict get $crossing room] - 1e-9}]
}

# One row of a stage broken before each crossing gate in turn, up to a
# fixed count, as a choice {order_n order_p matches}; "" when nothing
# changes.
proc ::gusset::separate_crossings {order_n order_p crossing type} {
    set changed 0
    for {set round 0} {$round < 4} {incr round} {
        set found [crossings $order_n $order_p $crossing]
        if {![llength $found]} break
        set column [lindex $found 0 0]
        set order [expr {$type eq "n" ? $order_n : $order_p}]
        set gate_column 1
        set index 0
        foreach step $order {
            if {[llength $step] && $gate_column == $column} break
            incr gate_column 2
            incr index
        }
        set order [linsert $order $index {}]
        if {$type eq "n"} {set order_n $order} else {set order_p $order}
        set changed 1
    }
    if {!$changed} {return ""}
    return [list $order_n $order_p [gate_matches $order_n $order_p]]
}

proc ::gusset::placement_cost {options choice heavy {crossing {}}} {
    set rows [dict create n {} p {}]
    set start 0
    set matches 0
    set crossed 0
    foreach choices $options index $choice {
        lassign [lindex $choices $index] order_n order_p match
        lassign [row_slots $order_n $start] slots_n stop_n
        lassign [row_slots $order_p $start] slots_p stop_p
        dict set rows n [concat [dict get $rows n] $slots_n]
        dict set rows p [concat [dict get $rows p] $slots_p]
        set start [expr {max($stop_n, $stop_p) + 2}]
        incr matches $match
        incr crossed [llength [crossings $order_n $order_p $crossing]]
    }
    lassign [span_cost {} [concat [dict get $rows n] [dict get $rows p]] $heavy] spans
    set twisted [expr {[dict exists $crossing twists] ? [twists $rows] : 0}]
    return [list [expr {$spans + $start - 3 * $matches + 40 * $crossed + 8 * $twisted}] $rows]
}

# Pairs of nets whose NMOS and PMOS contacts lie in opposite orders, so
# that their wires from row to row cross.
proc ::gusset::twists {rows} {
    set first [dict create]
    foreach type {n p} {
        foreach slot [dict get $rows $type] {
            lassign $slot kind column net
            if {$kind ne "contact" || $net in {VDD VSS} || [dict exists $first $net,$type]} continue
            dict set first $net,$type $column
        }
    }
    set nets [lsort -unique [lmap key [dict keys $first] {lindex [split $key ,] 0}]]
    set both [lmap net $nets {expr {[dict exists $first $net,n] && [dict exists $first $net,p] ? $net : [continue]}}]
    set count 0
    foreach a $both {
        foreach b $both {
            if {$a >= $b} continue
            set dn [expr {[dict get $first $a,n] - [dict get $first $b,n]}]
            set dp [expr {[dict get $first $a,p] - [dict get $first $b,p]}]
            if {$dn * $dp < 0} {incr count}
        }
    }
    return $count
}
