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
            }
            if {[llength $solutions] < $keep} {lappend solutions $order}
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

# Lay the stages of a cell out on the column grid. Contacts sit on even
# columns and gates on odd ones; a diffusion break leaves one odd column empty.
proc ::gusset::place_columns {stages} {
    set rows [dict create n {} p {}]
    set cursor [dict create n 0 p 0]
    set last [dict create n "" p ""]
    foreach stage $stages {
        set orders [dict create]
        foreach type {n p} {
            set members [lmap device $stage {
                if {[dict get $device type] ne $type} continue
                set device
            }]
            dict set orders $type [chain_orders $members 64]
        }

        # prefer one gate order for both networks
        set choice {}
        set best -1
        foreach north [dict get $orders n] {
            foreach south [dict get $orders p] {
                set score 0
                foreach a [gate_sequence $north] b [gate_sequence $south] {
                    if {$a eq $b && $a ne "|"} {incr score}
                }
                if {$score > $best} {
                    set best $score
                    set choice [list $north $south]
                }
            }
        }
        lassign $choice north south
        set start 0
        if {[llength [dict get $rows n]] || [llength [dict get $rows p]]} {
            set start [expr {max([dict get $cursor n], [dict get $cursor p]) + 2}]
        }
        foreach type {n p} order [list $north $south] {
            if {![llength $order]} continue
            set column $start
            set slots [dict get $rows $type]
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
            dict set rows $type $slots
            dict set cursor $type $column
            dict set last $type $previous_right
        }
        set end [expr {max([dict get $cursor n], [dict get $cursor p])}]
        dict set cursor n $end
        dict set cursor p $end
    }
    return $rows
}
