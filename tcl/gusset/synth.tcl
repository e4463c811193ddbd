# cell synthesis

namespace eval ::gusset {
    variable kit ""
    variable synth_extra_sites 2
    variable synth_shifts 3
    # device orders tried, best first, before a wider cell
    variable synth_placements 3
    # route orders for one cell over all its placements and passes, in
    # each phase, and for one layout in the first and the second phase
    variable synth_order_budget 160
    variable synth_layout_orders {24 8}
    # access spots tried, each with the wiring in its way routed again
    variable synth_ripup_tries 6
    # first column layout tried; tests set it to draw an aligned layout
    variable synth_first_layout 0
    variable orders_used 0
    # 1 in the second phase, where gate pads stay short and free the gap
    variable separate 0
}

proc ::gusset::um {value} {
    return "[format %.3f $value]um"
}

proc ::gusset::paint_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ::gusset::command_synth {args} {
    if {[llength $args] < 2} {
        error "gusset synth: usage: gusset synth CELL NETLIST ?-template FILE? ?-out DIR?"
    }
    set cell [lindex $args 0]
    set netlist_path [lindex $args 1]
    set options [dict create -template template/slice.tcl -out build]
    foreach {key value} [lrange $args 2 end] {
        if {![dict exists $options $key]} {error "gusset synth: unknown option \"$key\""}
        dict set options $key $value
    }
    if {![llength [rules_source]]} {
        error "gusset synth: no rules loaded (run gusset rules load KIT first)"
    }
    set template [template_read [dict get $options -template]]
    set netlist [netlist_read $netlist_path]
    if {[dict get $netlist cell] ne $cell} {
        error "gusset synth: $netlist_path holds .subckt [dict get $netlist cell], not $cell"
    }
    set started [tcl::clock::milliseconds]
    set layout [synth_plan $netlist $template]
    synth_draw $cell $netlist $template $layout [dict get $options -out]
    set layout [extracted_coupling $cell $netlist $template $layout [dict get $options -out]]
    set seconds [expr {([tcl::clock::milliseconds] - $started) / 1000.0}]
    synth_report $cell $netlist $template $layout [dict get $options -out] $seconds
    return $layout
}

# Columns, geometry rows and the routed wiring, all in um.
proc ::gusset::synth_plan {netlist template} {
    # fingers
    dict set netlist devices [finger_devices $netlist $template]

    # stages
    set stages [stages_of [dict get $netlist devices]]
    set crossing [gate_stack $template]
    set margin [expr {[rule Cnt_a] / 2.0 + [rule Cnt_c] + [rule NW_c]}]

    # Try each placement's best column layouts at their least width, then
    # all of them one site wider, and keep the first one that routes. Two
    # gate contacts stacked in one column leave little room for wiring, so
    # when nothing routes, the placements are made again with every such
    # column broken apart and a cost for nets whose wires from row to row
    # cross, and routed with no preferred direction on either layer and
    # with gate pads of the least height, so that pins find the gap free.
    set against $route::against
    try {
        return [synth_phases $netlist $template $stages $crossing $margin]
    } finally {
        set route::against $against
        set ::gusset::separate 0
    }
}

# The placements of both phases, each layout of each, as plans to route.
proc ::gusset::synth_phases {netlist template stages crossing margin} {
    set site [dict get $template site]
    set step [dict get $template column]
    set failures {}
    set tried 0
    set used {}
    foreach separate {0 1} {
        set ::gusset::separate $separate
        if {$separate} {
            dict set crossing room 1e9
            dict set crossing twists 1
            set route::against 1.0
        }
        set placements [column_placements $stages [dict get $netlist notes dynamic] $crossing $::gusset::synth_placements]
        set ::gusset::orders_used 0
        for {set extra 0} {$extra <= $::gusset::synth_extra_sites} {incr extra} {
            set number 0
            foreach rows $placements {
                incr number
                lassign [column_offsets $rows $step] offsets last_offset
                set layouts [column_layouts $netlist $template $rows $offsets $last_offset $margin $site]
                set layouts [lrange $layouts $::gusset::synth_first_layout end]
                foreach layout $layouts {
                    lassign $layout phase shifted span plain
                    set width_sites [expr {int(ceil((2 * $margin + $span) / $site - 1e-6)) + $extra}]
                    set width [expr {$width_sites * $site}]
                    set x_left [layout_left $phase $plain $span $width $margin $site]
                    if {$x_left eq ""} continue
                    incr tried
                    if {[catch {synth_geometry $netlist $template $rows $shifted $stages $width $x_left} plan]} {
                        set message $plan
                    } elseif {[catch {synth_route $netlist $template $plan} message]} {
                    } else {
                        dict set message attempts [list $tried $number $extra $::gusset::orders_used $separate]
                        return $message
                    }
                    puts "gusset synth: [expr {$separate ? "separated, " : ""}]placement $number, layout $tried ([fmt $width] um wide) fails: $message"
                    lappend failures $message
                    if {$::gusset::orders_used >= $::gusset::synth_order_budget} break
                }
                if {$::gusset::orders_used >= $::gusset::synth_order_budget} break
            }
        }
        lappend used $::gusset::orders_used
    }
    if {![llength $failures]} {
        error "gusset synth: no column layout fits its width"
    }
    # name the last net or pin that failed rather than the spent budget
    set named [lsearch -all -inline -not -glob $failures "*budget of*"]
    set last [lindex [expr {[llength $named] ? $named : $failures} ] end]
    error "$last (phases: 2, placements: up to $::gusset::synth_placements in each, layouts tried: $tried, up to $::gusset::synth_extra_sites sites wider, route orders used: [lindex $used 0] and [lindex $used 1] of $::gusset::synth_order_budget in each phase)"
}

# Offset of every slot from the first column. A gate sits its own
# contact-to-gate distance from the contact beside it, which follows its
# length, and the contacts of a break are exactly Act_b of Activ apart or
# further. Rows that chain through a column keep their own offsets; a row
# that starts or breaks there moves up to the row furthest on, so that the
# rows stay aligned after every break.
proc ::gusset::column_offsets {rows step} {
    set break_pitch [expr {[rule Cnt_a] + 2 * [rule Cnt_c] + [rule Act_b]}]
    set columns {}
    foreach type {n p} {
        foreach slot [dict get $rows $type] {lappend columns [lindex $slot 1]}
    }
    set offsets [dict create n {} p {}]
    set previous [dict create n "" p ""]
    set last_column ""
    set last_offset 0.0
    foreach column [lsort -integer -unique $columns] {
        # demands of each row at this column
        set demands [dict create]
        foreach type {n p} {
            set slot [lsearch -inline -index 1 -integer [dict get $rows $type] $column]
            if {$slot eq ""} continue
            set kind [lindex $slot 0]
            set before [dict get $previous $type]
            if {$before eq ""} {
                set rigid 0
                set demand [expr {$last_column eq "" ? $column * $step : $last_offset + ($column - $last_column) * $step}]
            } else {
                lassign $before before_slot before_offset
                lassign $before_slot before_kind before_column
                set rigid 1
                if {$kind eq "gate"} {
                    set demand [expr {$before_offset + [contact_gate [dict get [lindex $slot 2] l]]}]
                } elseif {$before_kind eq "gate"} {
                    set demand [expr {$before_offset + [contact_gate [dict get [lindex $before_slot 2] l]]}]
                } else {
                    set rigid 0
                    set demand [expr {$before_offset + $break_pitch + ($column - $before_column - 2) * $step}]
                }
            }
            dict set demands $type [list $slot $demand $rigid]
        }

        # free slots move up to the furthest demand
        set furthest [tcl::mathfunc::max {*}[lmap {type entry} $demands {lindex $entry 1}]]
        dict for {type entry} $demands {
            lassign $entry slot demand rigid
            set offset [expr {round(($rigid ? $demand : $furthest) * 1e4) / 1e4}]
            dict lappend offsets $type $offset
            dict set previous $type [list $slot $offset]
        }
        set last_column $column
        set last_offset $furthest
    }
    set last [tcl::mathfunc::max 0.0 {*}[dict get $offsets n] {*}[dict get $offsets p]]
    return [list $offsets $last]
}

# Distance from a gate's centre to the centre of a contact beside it.
proc ::gusset::contact_gate {length} {
    return [expr {[rule Cnt_a] / 2.0 + [rule Cnt_f] + $length / 2.0}]
}

# First column's x for a layout of a span in a cell width, or "" when it
# does not fit between the margins. A plain layout is centred; an aligned
# one keeps its phase on the pin grid and moves by whole sites.
proc ::gusset::layout_left {phase plain used width margin site} {
    if {$plain} {
        set x_left [snap_down [expr {($width - $used) / 2.0}]]
    } else {
        set x_left [expr {$phase + $site * ceil(($margin - $phase) / $site - 1e-6)}]
        set x_left [expr {$x_left + $site * max(0, floor(($width - $used - 2 * $x_left) / 2.0 / $site + 1e-6))}]
    }
    if {$x_left < $margin - 1e-6 || $x_left + $used > $width - $margin + 1e-6} {
        return ""
    }
    return $x_left
}

# Column layouts as {phase offsets span plain}: the plain one, centred in the
# cell, and then the best aligned ones. The phase is the
# first column's x modulo the pin grid. Where both rows break between
# stages, extra space may bring the next ports onto the grid. A port whose
# column lies within reach of a grid line can take its pin on its own
# contact or gate pad; ports out of reach count first, then the width.
proc ::gusset::column_layouts {netlist template rows offsets last_offset margin site} {
    set grid [rule grid]
    set pad_x [dict get $template pad_width]
    set reach [expr {2 * [dict get $template column] - [rule Cnt_a] / 2.0 - [rule M1_c1] - [rule M1_b] - $pad_x / 2.0}]
    set ports [lsearch -all -inline -not -regexp [dict get $netlist ports] {^(VDD|VSS|VNW|VSUB)$}]

    # breaks shared by both rows
    set columns {}
    set gate_columns {}
    foreach type {n p} {
        foreach slot [dict get $rows $type] {
            lappend columns [lindex $slot 1]
            if {[lindex $slot 0] eq "gate"} {lappend gate_columns [lindex $slot 1]}
        }
    }
    set first [tcl::mathfunc::min {*}$columns]
    set boundaries {}
    foreach column [lsort -integer -unique $columns] {
        if {$column > $first && $column % 2 == 0 && [expr {$column - 1}] ni $gate_columns
                && [lsearch -integer -exact $columns [expr {$column - 1}]] < 0} {
            lappend boundaries $column
        }
    }

    # port places by segment
    set places {}
    foreach type {n p} {
        foreach slot [dict get $rows $type] offset [dict get $offsets $type] {
            lassign $slot kind column item
            set net [expr {$kind eq "contact" ? $item : [dict get $item g]}]
            if {$net ni $ports} continue
            set segment 0
            foreach boundary $boundaries {
                if {$column >= $boundary} {incr segment}
            }
            lappend places [list $segment $net $offset]
        }
    }

    set steps [expr {int(round($site / $grid))}]
    set scored {}
    for {set index 0} {$index < $steps} {incr index} {
        set phase [expr {$index * $grid}]
        set aligned {}
        set added {}
        set total 0.0
        set distance 0.0
        for {set segment 0} {$segment <= [llength $boundaries]} {incr segment} {
            set members [lsearch -all -inline -index 0 -integer $places $segment]
            set best ""
            for {set step 0} {$step < ($segment ? $steps : 1)} {incr step} {
                set extra [expr {$step * $grid}]
                set hits {}
                set sum 0.0
                foreach member $members {
                    lassign $member - net offset
                    set x [expr {$phase + $total + $extra + $offset}]
                    set off [expr {abs($x - $site * round($x / $site))}]
                    if {$off <= $reach + 1e-9 && $net ni $aligned} {lappend hits $net}
                    set sum [expr {$sum + $off}]
                }
                set hits [lsort -unique $hits]
                if {$best eq "" || [llength $hits] > [llength [lindex $best 1]]} {
                    set best [list $extra $hits $sum]
                }
            }
            lassign $best extra hits sum
            set total [expr {$total + $extra}]
            set distance [expr {$distance + $sum}]
            lappend added $total
            lappend aligned {*}$hits
        }
        set missing [expr {[llength $ports] - [llength [lsort -unique $aligned]]}]
        set sites [expr {int(ceil((2 * $margin + $last_offset + $total) / $site - 1e-6))}]
        lappend scored [list $missing $sites [fmt $distance] $phase $added]
    }

    # the plain layout first, then distinct aligned ones, best first
    set layouts [list [list 0.0 $offsets $last_offset 1]]
    set seen {}
    foreach entry [lsort -real -index 2 [lsort -integer -index 1 [lsort -integer -index 0 $scored]]] {
        lassign $entry missing sites distance phase added
        # layouts within a quarter site of one already kept route alike
        set near 0
        foreach other $seen {
            lassign $other other_phase other_added
            set close [expr {abs($other_phase - $phase) < $site / 4.0 - 1e-9}]
            foreach a $added b $other_added {
                if {abs($a - $b) >= $site / 4.0 - 1e-9} {set close 0}
            }
            if {$close} {set near 1}
        }
        if {$near} continue
        lappend seen [list $phase $added]
        set shifted [dict create]
        set used 0.0
        foreach type {n p} {
            set list {}
            foreach slot [dict get $rows $type] offset [dict get $offsets $type] {
                set column [lindex $slot 1]
                set segment 0
                foreach boundary $boundaries {
                    if {$column >= $boundary} {incr segment}
                }
                set value [expr {$offset + ($segment ? [lindex $added $segment] : 0.0)}]
                lappend list $value
                set used [expr {max($used, $value)}]
            }
            dict set shifted $type $list
        }
        lappend layouts [list $phase $shifted $used 0]
        if {[llength $layouts] > $::gusset::synth_shifts} break
    }
    return $layouts
}

# Devices, contacts, gate contacts and poly of one placement.
proc ::gusset::synth_geometry {netlist template rows offsets stages width x_left} {
    set pitch [dict get $template pitch]
    set step [dict get $template column]

    # gate contact reach
    set nmos_bottom [dict get $template nmos_bottom]
    set pmos_top [dict get $template pmos_top]
    set stack [gate_stack $template]
    set contact_reach [dict get $stack reach]
    set poly_pad [expr {[rule Cnt_a] + 2 * [rule Cnt_d]}]

    # devices, contacts and gates
    set devices {}
    set contacts {}
    set gates [dict create]
    foreach type {n p} {
        foreach slot [dict get $rows $type] offset [dict get $offsets $type] {
            set kind [lindex $slot 0]
            set column [lindex $slot 1]
            set x [expr {$x_left + $offset}]
            if {$kind eq "contact"} {
                lassign $slot - - net device_width
                if {$type eq "n"} {
                    set y1 [expr {$nmos_bottom + [rule Cnt_c]}]
                    set y2 [expr {$nmos_bottom + $device_width - [rule Cnt_c]}]
                } else {
                    set y1 [expr {$pmos_top - $device_width + [rule Cnt_c]}]
                    set y2 [expr {$pmos_top - [rule Cnt_c]}]
                }
                lappend contacts [list $type $column $x $y1 $y2 $net]
            } else {
                set device [lindex $slot 2]
                lappend devices [list $type $column $x $device]
                dict lappend gates $column [list $type [dict get $device g] [dict get $device w] $x [dict get $device l]]
            }
        }
    }

    # Gate contacts hug their own devices, so that pin tracks stay free
    # in the middle of the gap. A column whose rows differ in gate net, or
    # whose gates lie too far apart for one pad, gets two contacts.
    set gate_contacts {}
    set polys {}
    set grid [rule grid]

    # a gate contact in the clock band, below the NMOS, clear of the ptap strip
    set band_y [snap_down [expr {$nmos_bottom - [rule Gat_d] - $poly_pad / 2.0}]]
    set tap_pad [expr {[dict get $template ptap_y] + ([rule V1_a] + 2 * [rule V1_c]) / 2.0}]
    if {$band_y - $poly_pad / 2.0 < [dict get $template ptap_top] + [rule Gat_d] - 1e-9
            || $band_y - [rule Cnt_a] / 2.0 - [rule M1_c1] < $tap_pad + [rule M1_b] - 1e-9} {
        set band_y ""
    }
    dict for {column entries} $gates {
        set nets [lsort -unique [lmap entry $entries {lindex $entry 1}]]
        set near [dict create]
        set edge [dict create]
        set xs [dict create]
        foreach entry $entries {
            lassign $entry type net device_width x length
            dict set xs $type [expr {$grid * round($x / $grid)}]
            if {$type eq "n"} {
                dict set near n [snap_up [expr {$nmos_bottom + $device_width + $contact_reach}]]
                dict set edge n [expr {$nmos_bottom + $device_width}]
            } else {
                dict set near p [snap_down [expr {$pmos_top - $device_width - $contact_reach}]]
                dict set edge p [expr {$pmos_top - $device_width}]
            }
        }
        set side [expr {[dict exists $near n] ? "n" : "p"}]
        set shared [expr {[llength $nets] == 1}]
        foreach entry $entries {
            lassign $entry type net device_width x length
            # one shape holds the other, pad in gate or gate in pad
            if {abs($x - [dict get $xs $side]) > abs($poly_pad - $length) / 2.0 + 1e-9} {set shared 0}
        }
        if {$shared} {
            set y [dict get $near $side]
            lappend gate_contacts [list [dict get $xs $side] $y [lindex $nets 0] $side]
            foreach entry $entries {
                lassign $entry type net device_width x length
                lappend polys [list $x [dict get $edge $type] $y $length $net]
            }
        } else {
            set room [dict get $stack room]
            set left [expr {[dict get $near p] - [dict get $near n]}]
            if {$left < $room - 1e-9} {
                if {[dict get $netlist notes clock] eq "" && $band_y ne "" && ![rail_beside $contacts [dict get $xs n]]} {
                    # a cell without a clock takes the NMOS contact below its device
                    dict set near n $band_y
                } else {
                    if {[llength $nets] > 1} {
                        set cause "carries [join $nets { and }]"
                    } else {
                        set cause "has gates of $nets [fmt [expr {abs([dict get $xs n] - [dict get $xs p])}]] um apart in x, too far for one gate contact"
                    }
                    error "gusset synth: gate column at x [fmt [dict get $xs n]] $cause, and its two gate contacts need [fmt $room] um between them where [fmt $left] um is left in the [dict get $template gap_height] um gap[expr {[dict get $netlist notes clock] eq "" ? ", and the clock band has no room" : ""}]"
                }
            }
            # the two pads face each other, so neither is lengthened
            foreach entry $entries {
                lassign $entry type net device_width x length
                lappend gate_contacts [list [dict get $xs $type] [dict get $near $type] $net $type plain]
                lappend polys [list $x [dict get $edge $type] [dict get $near $type] $length $net]
            }
        }
    }

    poly_clearance $gate_contacts $polys [expr {$poly_pad / 2.0}]

    return [dict create width $width height $pitch x_left $x_left step $step \
        devices $devices contacts $contacts gate_contacts $gate_contacts polys $polys \
        stages $stages]
}

# Whether an NMOS contact on VSS lies so close to x that a gate contact
# in the clock band would cut its Metal1 off from the rail.
proc ::gusset::rail_beside {contacts x} {
    set reach [expr {[rule Cnt_a] / 2.0 + [rule M1_c1] + [rule M1_b] + [rule M1_a] / 2.0}]
    foreach contact $contacts {
        lassign $contact type column contact_x y1 y2 net
        if {$type eq "n" && $net eq "VSS" && abs($contact_x - $x) < $reach - 1e-6} {return 1}
    }
    return 0
}

# Gate pads and poly of different nets keep Gat_b apart, which rows whose
# gates lie at different x can break between neighbouring columns.
proc ::gusset::poly_clearance {gate_contacts polys pad_half} {
    set shapes {}
    foreach pad $gate_contacts {
        lassign $pad x y net
        lappend shapes [list [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}] $net]
    }
    foreach poly $polys {
        lassign $poly x y1 y2 length net
        lappend shapes [list [expr {$x - $length / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $length / 2.0}] [expr {max($y1, $y2)}] $net]
    }
    foreach a $shapes {
        lassign $a ax1 ay1 ax2 ay2 anet
        foreach b $shapes {
            lassign $b bx1 by1 bx2 by2 bnet
            if {$anet eq $bnet} continue
            set gap [expr {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2)}]
            if {$gap < [rule Gat_b] - 1e-6} {
                error [format "gusset synth: gate poly of %s at x %.3f and of %s at x %.3f are %.3f um apart, under Gat_b %.3f um" \
                    $anet [expr {($ax1 + $ax2) / 2.0}] $bnet [expr {($bx1 + $bx2) / 2.0}] $gap [rule Gat_b]]
            }
        }
    }
}

# Pins first, then every net on Metal1 and Metal2.
proc ::gusset::synth_route {netlist template plan} {
    set width [dict get $plan width]
    set height [dict get $plan height]
    set step [dict get $plan step]
    set site [dict get $template site]
    set notes [dict get $netlist notes]
    set clock_net [dict get $notes clock]
    set dynamic [dict get $notes dynamic]

    # layer rules and keep-out from the cell sides
    set m1_width [rule M1_a]
    set m2_width [rule Mn_a]
    set m1_edge [expr {[rule M1_b] / 2.0}]
    set m2_edge [expr {[rule Mn_b] / 2.0}]
    set pad1_x [expr {[rule V1_a] + 2 * [rule V1_c1]}]
    set pad1_y [expr {[rule V1_a] + 2 * [rule V1_c]}]
    set pad2_x [expr {[rule V1_a] + 2 * [rule V1_c1]}]
    set pad2_y [expr {max([rule Mn_a], [rule V1_a] + 2 * [rule Mn_c])}]
    set layers [list \
        [list m1 $m1_width [rule M1_b] $m1_edge [expr {$width - $m1_edge}] $pad1_x $pad1_y] \
        [list m2 $m2_width [rule Mn_b] $m2_edge [expr {$width - $m2_edge}] $pad2_x $pad2_y]]

    # holding capacitance of each dynamic node: gates and diffusion here,
    # wiring once routed
    set f_dist [dict get $template f_dist]
    set device_caps [device_capacitance $::gusset::kit]
    set extension [expr {[rule Cnt_a] + [rule Cnt_c] + [rule Cnt_f]}]
    set holding [dict create]
    foreach node $dynamic {
        set gate 0.0
        set diffusion 0.0
        foreach device [dict get $plan devices] {
            set data [lindex $device 3]
            set w [dict get $data w]
            if {[dict get $data g] eq $node} {
                set gate [expr {$gate + [dict get $device_caps oxide] * $w * [dict get $data l]}]
            }
            foreach side {d s} {
                if {[dict get $data $side] eq $node} {
                    set diffusion [expr {$diffusion + [dict get $device_caps bottom] * $w * $extension
                        + [dict get $device_caps sidewall] * 2 * $extension + [dict get $device_caps gate_edge] * $w}]
                }
            }
        }
        set external 0.0
        if {[dict exists $notes loads $node]} {
            set external [dict get $notes loads $node]
        }
        if {$gate + $external <= 0} {
            if {$node in [dict get $netlist ports]} {
                error "gusset synth: dynamic output $node drives no gate inside the cell, so its holding capacitance is unknown; state its least external load with \"*@ load $node CAPACITANCE\""
            }
            error "gusset synth: dynamic node $node drives no gate, so its holding capacitance is unknown"
        }
        dict set holding $node [expr {$gate + $diffusion + $external}]
    }

    # Route at the rule spacing with a cost for running beside the clock,
    # measure each node's disturbance, and route again with a wider clock
    # spacing for the nodes above f_dist, up to a fixed count of times and
    # only while the worst disturbance falls. The best pass is kept.
    set spacing_now [dict create]
    foreach node $dynamic {dict set spacing_now $node [rule M1_b]}
    set kept ""
    for {set pass 1} {$pass <= 4} {incr pass} {
        set special {}
        if {$clock_net ne ""} {
            dict for {node distance} $spacing_now {lappend special [list $node $clock_net $distance]}
        }
        set route::coupling_weight [expr {0.02 * 2 ** ($pass - 1)}]
        if {[catch {synth_route_access $netlist $template $plan $layers $special} result]} {
            if {$kept eq ""} {error $result}
            puts "gusset synth: pass $pass stopped ($result); pass [dict get $kept pass] is kept"
            break
        }
        set report [disturbance_report $result $dynamic $clock_net $holding $spacing_now $f_dist]
        set worst 0.0
        set again 0
        dict for {node entry} $report {
            set worst [expr {max($worst, [dict get $entry dv_share])}]
            if {[dict get $entry dv_share] > $f_dist + 1e-9} {
                dict set spacing_now $node [expr {[dict get $spacing_now $node] + 10 * [rule grid]}]
                set again 1
            }
        }
        set better [expr {$kept eq "" || $worst < [dict get $kept worst] - 1e-9}]
        if {$better} {
            set kept [dict create pass $pass worst $worst plan $result report $report shapes $route::shapes]
        }
        if {!$again || $clock_net eq "" || !$better} break
    }
    set plan [dict get $kept plan]
    set route::shapes [dict get $kept shapes]
    set report [dict get $kept report]
    dict set plan distances $report
    return $plan
}

# Metal2 that an access point of a port at (x, y) needs, where it keeps the
# rule spacing from every other net's Metal2: a Via1 pad and a straight
# escape along the Metal2 track (access_rects). Returns the rectangles of
# each free direction, up first, as {{pad escape} ...}; empty when neither
# is free.
proc ::gusset::access_spots {x y port pad pitch} {
    set result {}
    foreach rects [access_rects $x $y $pad $pitch] {
        set free 1
        foreach rect $rects {
            if {![route::clear m2 {*}$rect $port]} {set free 0}
        }
        if {$free} {lappend result $rects}
    }
    return $result
}

# Each dynamic node's clock coupling on the routed cell, with the clock
# distance that a clock wire along its longest wire would need.
proc ::gusset::disturbance_report {plan dynamic clock_net holding spacing f_dist} {
    # reserved spots are not metal
    set shapes [lmap shape [dict get $plan shapes] {
        expr {[lindex $shape 6] eq "keepout" ? [continue] : $shape}
    }]
    set report [dict create]
    foreach node $dynamic {
        set node_ff [expr {[dict get $holding $node] + [wire_capacitance $shapes $node]}]
        set coupled 0.0
        set run 0.0
        foreach shape $shapes {
            lassign $shape name x1 y1 x2 y2 net
            if {$net eq $node && $name in {m1 m2}} {
                set run [expr {max($run, $x2 - $x1, $y2 - $y1)}]
            }
        }
        set d_clk 0.0
        foreach {name rule_spacing} [list m1 [rule M1_b] m2 [rule Mn_b]] {
            set coefficient [sidewall $name]
            set d_clk [expr {max($d_clk, [clock_distance $node_ff $run $coefficient $f_dist $rule_spacing])}]
            if {$clock_net ne ""} {
                set coupled [expr {$coupled + [lindex [clock_coupling $shapes $name $node $clock_net $coefficient] 0]}]
            }
        }
        set share [expr {$coupled / 1000.0 / ($coupled / 1000.0 + $node_ff)}]
        dict set report $node [dict create d_clk $d_clk run $run spacing [dict get $spacing $node] \
            holding_ff [dict get $holding $node] node_ff $node_ff coupled_af $coupled dv_share $share]
    }
    return $report
}

# Route with an access point on every signal pin. A pass that leaves a
# port without one is routed again with that port's spot reserved before
# the other nets, where the first pass's wiring left room, and then with
# every signal pin's spot reserved.
proc ::gusset::synth_route_access {netlist template plan layers special} {
    set signal [signal_ports $netlist]
    set reserve {}
    set avoid {}
    foreach round {1 2 3} {
        if {![catch {synth_route_pass $netlist $template $plan $layers $special $reserve $avoid} result]} {
            return $result
        }
        if {[lindex $::errorCode 0] ne "GUSSET" || [lindex $::errorCode 1] ne "ACCESS"} {
            return -code error -errorcode $::errorCode $result
        }
        lassign $::errorCode - - missing shapes
        if {$round == 1} {
            set avoid [lmap shape $shapes {
                expr {[lindex $shape 0] in {m1 m2} && [lindex $shape 6] ni {fixed pin keepout} ? $shape : [continue]}
            }]
        }
        set reserve [expr {$round == 1 ? $missing : $signal}]
    }
    error $result
}

proc ::gusset::signal_ports {netlist} {
    return [lmap port [dict get $netlist ports] {
        expr {$port in {VDD VSS VNW VSUB} ? [continue] : $port}
    }]
}

# An access point of a routed port: a crossing of the x grid and a Metal1
# pin track whose Via1 Metal1 enclosure lies in the port's own Metal1, whose
# cut keeps the cut spacing and whose Metal2 (access_spots) keeps the
# spacing from every other net. Returns {x y {pad escape}} or "".
proc ::gusset::find_access {template width port layers} {
    set own [own_metal1 $port]
    if {![llength $own]} {return ""}
    foreach spot [access_candidates $template $width $port $layers] {
        lassign $spot x y enclosure spots
        if {[covered $enclosure $own]} {
            return [list $x $y [lindex $spots 0]]
        }
    }
    return ""
}

# The routed Metal1 of a net, as rectangles.
proc ::gusset::own_metal1 {net} {
    set own {}
    foreach shape $route::shapes {
        lassign $shape name x1 y1 x2 y2 owner kind
        if {$name eq "m1" && $owner eq $net && $kind ne "keepout"} {lappend own [list $x1 $y1 $x2 $y2]}
    }
    return $own
}

# The Metal2 of a Via1 in either orientation, {x y long}: the pad that the
# router draws, and the length of one turned a quarter, as a router outside
# may place it.
proc ::gusset::access_pad {layers} {
    lassign [lindex $layers 1] - - - - - pad2_x pad2_y
    return [list $pad2_x $pad2_y [expr {[rule V1_a] + 2 * [rule V1_c1]}]]
}

# Crossings of the x grid and the Metal1 pin tracks between the guard
# bands, each {x y enclosure}, enclosure being a Via1's Metal1 there.
proc ::gusset::access_crossings {template width layers} {
    lassign [lindex $layers 0] - - - - - pad1_x pad1_y
    set site [dict get $template site]
    set result {}
    foreach y [dict get $template pin_tracks] {
        if {$y < [dict get $template nmos_bottom] || $y > [dict get $template pmos_top]} continue
        for {set x $site} {$x < $width - 1e-6} {set x [expr {$x + $site}]} {
            lappend result [list $x $y [list [expr {$x - $pad1_x / 2.0}] [expr {$y - $pad1_y / 2.0}] [expr {$x + $pad1_x / 2.0}] [expr {$y + $pad1_y / 2.0}]]]
        }
    }
    return $result
}

# Crossings of the x grid and the Metal1 pin tracks between the guard
# bands where a Via1 of the port could stand: its cut keeps the cut
# spacing and its Metal2 pad and escape keep the spacing from every other
# net. Each is {x y enclosure spots}, enclosure being the Via1's Metal1.
proc ::gusset::access_candidates {template width port layers} {
    set pad [access_pad $layers]
    set cut_reach [expr {[rule V1_a] + [rule V1_b]}]
    set cuts {}
    foreach shape $route::shapes {
        lassign $shape name x1 y1 x2 y2 net
        if {$name eq "v1" && $net ne $port} {lappend cuts [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]}
    }
    set result {}
    foreach crossing [access_crossings $template $width $layers] {
        lassign $crossing x y enclosure
        set cut_free 1
        foreach cut $cuts {
            lassign $cut cx cy
            if {abs($cx - $x) < $cut_reach - 1e-6 && abs($cy - $y) < $cut_reach - 1e-6} {set cut_free 0}
        }
        if {!$cut_free} continue
        set spots [access_spots $x $y $port $pad [dict get $template pin_pitch]]
        if {![llength $spots]} continue
        lappend result [list [fmt $x] [fmt $y] $enclosure $spots]
    }
    return $result
}

# Reach an access point from a routed port on Metal1 alone: the shortest
# Metal1 path from the port's Metal1 to a candidate whose Via1 Metal1
# enclosure keeps the spacing from every other net. Draws the path and the
# enclosure and returns the spot, or "" when none is reachable.
proc ::gusset::extend_access {template width port layers} {
    set targets {}
    set spot_of [dict create]
    foreach spot [access_candidates $template $width $port $layers] {
        lassign $spot x y enclosure
        if {![route::clear m1 {*}$enclosure $port] || ![route::notch_free m1 {*}$enclosure $port]} continue
        set i [lsearch -real $route::xs $x]
        set j [lsearch -real $route::ys $y]
        if {$i < 0 || $j < 0} continue
        lappend targets "m1,$i,$j"
        dict set spot_of "m1,$i,$j" $spot
    }
    if {![llength $targets]} {return ""}
    set sources [route::inside m1 [own_metal1 $port]]
    set route::vias_allowed 0
    set path [route::search $port $sources $targets]
    set route::vias_allowed 1
    if {![llength $path]} {return ""}
    route::commit $port $path
    lassign [dict get $spot_of [lindex $path end]] x y enclosure spots
    route::add m1 {*}$enclosure $port pad
    return [list $x $y [lindex $spots 0]]
}

# Make room for an access point on a routed port whose Metal1 has none:
# at a crossing of the x grid and a pin track inside the port's Metal1,
# the wiring of the few other nets whose Metal2 or Via1 stands in the way
# is taken out, the spot is reserved and those nets are routed again.
# Spots are tried by the count of nets in the way, up to a fixed count.
proc ::gusset::ripup_access {template width port layers terminals order} {
    set pad [access_pad $layers]
    set pitch [dict get $template pin_pitch]
    set cut_reach [expr {[rule V1_a] + [rule V1_b]}]
    set own [own_metal1 $port]
    set candidates {}
    foreach crossing [access_crossings $template $width $layers] {
        lassign $crossing x y enclosure
        if {![covered $enclosure $own]} continue
        foreach rects [access_rects $x $y $pad $pitch] {
            set in_way [access_in_way $port $x $y $rects $cut_reach]
            if {$in_way eq "fixed"} continue
            lappend candidates [list [llength $in_way] [fmt $x] [fmt $y] $rects $in_way]
        }
    }
    set tried 0
    foreach candidate [lsort -integer -index 0 $candidates] {
        if {[incr tried] > $::gusset::synth_ripup_tries} break
        lassign $candidate - x y rects in_way
        set state [route::snapshot]
        route::remove_nets $in_way
        foreach rect $rects {route::add m2 {*}$rect $port keepout}
        set routed 1
        foreach net $order {
            if {$net ni $in_way} continue
            if {![route::connect $net [dict get $terminals $net]]} {
                set routed 0
                break
            }
        }
        if {$routed} {return [list $x $y $rects]}
        route::restore $state
    }
    return ""
}

# The Metal2 of an access point at (x, y), up and down: the Via1's Metal2
# pad, and an escape along the track from the pad's far side past the next
# pin track, as long from the via's centre as a Metal2 wire of the minimum
# area (access_length).
proc ::gusset::access_rects {x y pad pitch} {
    lassign $pad pad_x pad_y pad_long
    set half_wire [expr {[rule Mn_a] / 2.0}]
    set reach [expr {max($pad_y, $pad_long) / 2.0}]
    set length [access_length $pitch]
    set via_pad [list [expr {$x - $pad_x / 2.0}] [expr {$y - $pad_y / 2.0}] [expr {$x + $pad_x / 2.0}] [expr {$y + $pad_y / 2.0}]]
    set result {}
    foreach direction {1 -1} {
        set near [expr {$y - $direction * $reach}]
        set far [expr {$y + $direction * $length}]
        lappend result [list $via_pad [list [expr {$x - $half_wire}] [fmt [expr {min($near, $far)}]] [expr {$x + $half_wire}] [fmt [expr {max($near, $far)}]]]]
    }
    return $result
}

# Nets whose routed Metal2 or Via1 come within the spacing of an access
# point's rectangles, or "fixed" when a shape that cannot move does.
proc ::gusset::access_in_way {port x y rects cut_reach} {
    set nets {}
    foreach shape $route::shapes {
        lassign $shape name a1 b1 a2 b2 net kind
        if {$net eq $port} continue
        if {$name eq "v1"} {
            set cx [expr {($a1 + $a2) / 2.0}]
            set cy [expr {($b1 + $b2) / 2.0}]
            if {abs($cx - $x) < $cut_reach - 1e-6 && abs($cy - $y) < $cut_reach - 1e-6} {
                if {$kind in {fixed pin keepout}} {return fixed}
                if {$net ni $nets} {lappend nets $net}
            }
            continue
        }
        if {$name ne "m2"} continue
        set spacing [route::spacing m2 $port $net]
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {max($a1 - $x2, $x1 - $a2) < $spacing - 1e-6 && max($b1 - $y2, $y1 - $b2) < $spacing - 1e-6} {
                if {$kind in {fixed pin keepout}} {return fixed}
                if {$net ni $nets} {lappend nets $net}
                break
            }
        }
    }
    return $nets
}

# How far the Metal2 of an access point runs from the via's centre: past
# the next pin track, and as long as a Metal2 wire of the minimum area.
proc ::gusset::access_length {pitch} {
    set half_wire [expr {[rule Mn_a] / 2.0}]
    return [expr {max($pitch + $half_wire, [snap_up [expr {[rule Mn_d] / [rule Mn_a]}]])}]
}

# True when a rectangle lies inside the union of others.
proc ::gusset::covered {rect others} {
    lassign $rect x1 y1 x2 y2
    return [expr {[route::covered_area $rect $others] >= ($x2 - $x1) * ($y2 - $y1) - 1e-6}]
}

# Shapes of other nets that a pin and its access spot come within the
# spacing of.
proc ::gusset::access_conflicts {port pin_rect access avoid} {
    set count 0
    foreach shape $avoid {
        lassign $shape name a1 b1 a2 b2 net
        if {$net eq $port} continue
        set rects [expr {$name eq "m1" ? [list $pin_rect] : $access}]
        set spacing [expr {$name eq "m1" ? [rule M1_b] : [rule Mn_b]}]
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {max($a1 - $x2, $x1 - $a2) < $spacing - 1e-6 && max($b1 - $y2, $y1 - $b2) < $spacing - 1e-6} {
                incr count
                break
            }
        }
    }
    return $count
}

proc ::gusset::synth_route_pass {netlist template plan layers special {reserve {}} {avoid {}}} {
    set width [dict get $plan width]
    set height [dict get $plan height]
    set step [dict get $plan step]
    set site [dict get $template site]
    set notes [dict get $netlist notes]
    set clock_net [dict get $notes clock]
    set dynamic [dict get $notes dynamic]
    lassign [lindex $layers 0] - m1_width - m1_edge - pad1_x pad1_y
    lassign [lindex $layers 1] - m2_width - m2_edge - pad2_x pad2_y

    # grid lines
    set xlines {}
    foreach contact [dict get $plan contacts] {
        set x [lindex $contact 2]
        lappend xlines [fmt $x] [fmt [expr {$x - $step}]] [fmt [expr {$x + $step}]]
    }
    foreach pad [dict get $plan gate_contacts] {
        lappend xlines [fmt [lindex $pad 0]]
    }
    for {set x $site} {$x < $width - 1e-6} {set x [expr {$x + $site}]} {
        lappend xlines [fmt $x]
    }
    set ylines {}
    for {set y 0.0} {$y <= $height + 1e-6} {set y [expr {$y + 0.17}]} {
        lappend ylines [fmt $y]
    }
    lappend ylines {*}[dict get $template pin_tracks]
    foreach pad [dict get $plan gate_contacts] {lappend ylines [fmt [lindex $pad 1]]}
    lappend ylines [dict get $template ptap_y] [dict get $template ntap_y] [dict get $template clock_track_y]
    lappend ylines 0.0 [fmt $height]
    foreach contact [dict get $plan contacts] {
        lassign $contact type column x y1 y2
        lappend ylines [fmt [expr {($y1 + $y2) / 2.0}]] [fmt [snap_up [expr {$y1 + $m1_width / 2.0}]]] [fmt [snap_down [expr {$y2 - $m1_width / 2.0}]]]
    }
    route::init $xlines $ylines $layers $special
    if {$clock_net ne ""} {
        route::couple [lmap node $dynamic {list $node $clock_net}] [list \
            m1 [sidewall m1] m2 [sidewall m2]]
    } else {
        route::couple {} {}
    }

    # fixed shapes: rails, guard and clock tracks
    set rail [expr {[dict get $template rail_width] / 2.0}]
    set track [expr {[dict get $template track_width] / 2.0}]
    set fixed {}
    lappend fixed [list m1 0 [expr {-$rail}] $width $rail VSS]
    lappend fixed [list m1 0 [expr {$height - $rail}] $width [expr {$height + $rail}] VDD]
    set y [dict get $template vsub_track_y]
    lappend fixed [list m2 0 [expr {$y - $track}] $width [expr {$y + $track}] VSUB]
    set y [dict get $template vnw_track_y]
    lappend fixed [list m2 0 [expr {$y - $track}] $width [expr {$y + $track}] VNW]
    # Cells without a clock keep the clock track free for the slice's strap.
    set y [dict get $template clock_track_y]
    if {$clock_net ne ""} {
        set inset [dict get $template clock_inset]
        lappend fixed [list m2 $inset [expr {$y - $track}] [expr {$width - $inset}] [expr {$y + $track}] $clock_net]
    } else {
        route::add m2 0 [expr {$y - $track}] $width [expr {$y + $track}] "(clock strap)" keepout
    }

    # contacts and gate pads
    set terminals [dict create]
    set contact_half [expr {[rule Cnt_a] / 2.0 + [rule M1_c1]}]
    foreach contact [dict get $plan contacts] {
        lassign $contact type column x y1 y2 net
        set rect [list m1 [expr {$x - $contact_half}] $y1 [expr {$x + $contact_half}] $y2]
        lappend fixed [concat $rect $net]
        dict lappend terminals $net [list $rect]
    }
    # Gate pads reach the minimum area on their own, away from their devices.
    # Clock pads stay short, because a long clock pad runs beside the data
    # pad of the same stack.
    set pad_half_y [expr {[rule Cnt_a] / 2.0}]
    set pad_length [snap_up [expr {max([rule Cnt_a], [rule M1_d] / (2 * $contact_half))}]]
    foreach pad [dict get $plan gate_contacts] {
        lassign $pad x y net side shape
        if {$shape eq "plain" || $net eq $clock_net || $::gusset::separate} {
            set y1 [expr {$y - $pad_half_y}]
            set y2 [expr {$y + $pad_half_y}]
        } elseif {$side eq "n"} {
            set y1 [expr {$y - $pad_half_y}]
            set y2 [expr {$y1 + $pad_length}]
        } else {
            set y2 [expr {$y + $pad_half_y}]
            set y1 [expr {$y2 - $pad_length}]
        }
        set rect [list m1 [expr {$x - $contact_half}] $y1 [expr {$x + $contact_half}] $y2]
        lappend fixed [concat $rect $net]
        dict lappend terminals $net [list $rect]
    }
    foreach shape $fixed {
        route::add {*}$shape fixed
    }
    dict lappend terminals VSS [list [lrange [lindex $fixed 0] 0 4]]
    dict lappend terminals VDD [list [lrange [lindex $fixed 1] 0 4]]
    if {$clock_net ne ""} {
        dict set terminals $clock_net [concat [list [list [lrange [lindex $fixed 4] 0 4]]] [dict get $terminals $clock_net]]
    }

    # pins on free track crossings near their terminals
    set pins [dict create]
    set pin_pitch [dict get $template pin_pitch]
    set access_pad [access_pad $layers]
    set pin_half_x [expr {[dict get $template pad_width] / 2.0}]
    set pin_half_y [expr {[dict get $template pad_height] / 2.0}]
    set used_x {}
    foreach port [dict get $netlist ports] {
        if {$port in {VDD VSS VNW VSUB}} continue
        set near {}
        if {[dict exists $terminals $port]} {
            foreach terminal [dict get $terminals $port] {
                lassign [lindex $terminal 0] name x1 y1 x2 y2
                if {$name eq "m1" && $x2 - $x1 < $width / 2.0} {
                    lappend near [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
                }
            }
        }
        set best ""
        set best_cost 1e9
        foreach track [dict get $template pin_tracks] {
            # pins stay between the guard bands, off the clock band
            if {$track < [dict get $template nmos_bottom] || $track > [dict get $template pmos_top]} continue
            for {set x $site} {$x < $width - 1e-6} {set x [expr {$x + $site}]} {
                set i [lsearch -real $route::xs [fmt $x]]
                set j [lsearch -real $route::ys $track]
                if {$i < 0 || $j < 0} continue
                if {![route::free via m1 $i $j $port]} continue
                if {![route::notch_free m1 [expr {$x - $pin_half_x}] [expr {$track - $pin_half_y}] [expr {$x + $pin_half_x}] [expr {$track + $pin_half_y}] $port]} continue
                set spots {{}}
                if {$port in $reserve} {
                    if {![route::via_free $i $j $port]} continue
                    set spots [access_spots $x $track $port $access_pad $pin_pitch]
                }
                foreach access $spots {
                    set cost 0.0
                    if {[llength $near]} {
                        set cost 1e9
                        foreach point $near {
                            lassign $point px py
                            set cost [expr {min($cost, abs($x - $px) + abs($track - $py))}]
                        }
                    }
                    if {[fmt $x] in $used_x} {set cost [expr {$cost + 100}]}
                    if {$port in $reserve} {
                        set pin_rect [list [expr {$x - $pin_half_x}] [expr {$track - $pin_half_y}] [expr {$x + $pin_half_x}] [expr {$track + $pin_half_y}]]
                        set cost [expr {$cost + 10 * [access_conflicts $port $pin_rect $access $avoid]}]
                    }
                    if {$cost < $best_cost} {
                        set best_cost $cost
                        set best [list $x $track $access]
                    }
                }
            }
        }
        if {$best eq ""} {
            error "gusset synth: no free pin place for port $port (a Metal1 pin track crossing where a Via1, its Metal2 enclosure and a Metal2 escape past the next track keep the spacing from every other net)"
        }
        lassign $best x y access
        lappend used_x [fmt $x]
        set rect [list m1 [expr {$x - $pin_half_x}] [expr {$y - $pin_half_y}] [expr {$x + $pin_half_x}] [expr {$y + $pin_half_y}]]
        route::add {*}$rect $port pin
        # The access spot stays free of other nets' Metal2 while they route.
        foreach shape $access {
            route::add m2 {*}$shape $port keepout
        }
        dict set pins $port [list $x $y]
        dict lappend terminals $port [list $rect]
    }

    set base [route::snapshot]

    # route the nets, the clock and dynamic nodes first; a net that fails
    # moves to the front and the pass starts again
    set order $dynamic
    if {$clock_net ne "" && $clock_net ni $order} {lappend order $clock_net}
    foreach net [lsort [dict keys $terminals]] {
        if {$net ni $order && $net ni {VSS VDD}} {lappend order $net}
    }
    lappend order VSS VDD
    set orders [list $order]
    set attempts [lindex $::gusset::synth_layout_orders $::gusset::separate]
    for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
        if {$attempt > 1} {
            route::restore $base
        }
        if {[incr ::gusset::orders_used] > $::gusset::synth_order_budget} {
            error "gusset synth: the cell's budget of $::gusset::synth_order_budget route orders is spent ([expr {$attempt - 1}] in this placement)"
        }
        set failed [route_order $order $terminals]
        if {$failed eq ""} break
        # a net that finds no path when routed first never will
        if {$failed eq [lindex [lmap net $order {expr {[dict exists $terminals $net] ? $net : [continue]}}] 0]} {
            error "gusset synth: net $failed cannot be routed, not even before every other net (orders tried: [llength $orders])"
        }
        set order [concat [list $failed] [lsearch -all -inline -exact -not $order $failed]]
        if {$order in $orders} {
            set index [lsearch -exact $order $failed]
            set order [concat [lrange $order 1 end] [list $failed]]
        }
        lappend orders $order
    }
    if {$failed ne ""} {
        error "gusset synth: net $failed cannot be routed (orders tried: [llength $orders])"
    }

    # an access point on every signal pin, found on its wiring or reached
    # on Metal1, kept free of other nets' Metal2 from here on
    set access [dict create]
    set missing {}
    foreach port [signal_ports $netlist] {
        set how "on its wiring"
        set spot [find_access $template $width $port $layers]
        if {$spot eq "" && $port ni $reserve} {
            set how "reached on Metal1"
            set spot [extend_access $template $width $port $layers]
        }
        if {$spot eq "" && $port ni $reserve} {
            set how "cleared by routing the nets in its way again"
            set spot [ripup_access $template $width $port $layers $terminals $order]
        }
        if {$spot eq ""} {
            lappend missing $port
            continue
        }
        if {$port in $reserve} {set how "reserved before routing"}
        lappend spot $how
        foreach rect [lindex $spot 2] {
            route::add m2 {*}$rect $port keepout
        }
        dict set access $port $spot
    }
    if {[llength $missing]} {
        return -code error -errorcode [list GUSSET ACCESS $missing $route::shapes] \
            "gusset synth: no access point on pin [join $missing {, }]: no Metal1 pin track crossing of the pin where a Via1, its Metal2 enclosure and a Metal2 escape past the next track keep the spacing from every other net"
    }

    # guard taps where the strips are free
    set tap_width [expr {max($pad1_x, [snap_up [expr {[rule M1_d] / $pad1_y}]])}]
    set taps {}
    foreach {net y} [list VSUB [dict get $template ptap_y] VNW [dict get $template ntap_y]] {
        set j [lsearch -real $route::ys [fmt $y]]
        set placed 0
        set last_x -1e9
        set index 0
        foreach x $route::xs {
            set x1 [expr {$x - $tap_width / 2.0}]
            set x2 [expr {$x + $tap_width / 2.0}]
            set y1 [expr {$y - $pad1_y / 2.0}]
            set y2 [expr {$y + $pad1_y / 2.0}]
            set strip_end [expr {[rule Act_b] / 2.0 + [rule Cnt_c] + [rule Cnt_a] / 2.0}]
            set inside [expr {$x1 >= $m1_edge && $x2 <= $width - $m1_edge && $x >= $strip_end - 1e-6 && $x <= $width - $strip_end + 1e-6}]
            if {$inside && $x - $last_x >= $tap_width + [rule M1_b] && [route::via_free $index $j $net] && [route::clear m1 $x1 $y1 $x2 $y2 $net]} {
                route::via $x $y $net
                route::add m1 $x1 $y1 $x2 $y2 $net pad
                lappend taps [list $net $x $y]
                set last_x $x
                incr placed
            }
            incr index
        }
        if {!$placed} {
            error "gusset synth: no free place for a $net tap"
        }
    }

    # same-net gaps, then minimum areas
    set nets [lsort -unique [lmap shape $route::shapes {
        if {[lindex $shape 6] eq "keepout"} continue
        lindex $shape 5
    }]]
    route::fill_notches m1 $nets
    route::fill_notches m2 $nets
    route::fix_area m1 [rule M1_d] $nets
    route::fix_area m2 [rule Mn_d] [lsearch -all -inline -not -regexp $nets {^(VSUB|VNW)$}]

    dict set plan pins $pins
    dict set plan access $access
    dict set plan taps $taps
    dict set plan shapes $route::shapes
    return $plan
}

# Route the nets in order; returns the net that failed, or "".
proc ::gusset::route_order {order terminals} {
    foreach net $order {
        if {![dict exists $terminals $net]} continue
        if {![route::connect $net [dict get $terminals $net]]} {return $net}
    }
    return ""
}

proc ::gusset::synth_draw {cell netlist template plan out} {
    set width [dict get $plan width]
    set height [dict get $plan height]
    file mkdir [file join $out mag] [file join $out gds]
    set mag_dir [file normalize [file join $out mag]]

    # Start from an empty cell. Magic keeps a cell of the same name from an
    # earlier build of this session in memory, so that copy is deleted first.
    foreach old [glob -nocomplain [file join $mag_dir $cell.mag]] {file delete $old}
    if {$cell in [cellname list allcells]} {
        load gusset_empty -silent
        cellname delete $cell
    }
    load $cell -silent
    box 0 0 0 0
    snap internal

    # devices from the generator
    set index 0
    foreach entry [dict get $plan devices] {
        lassign $entry type column x device
        set kind [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set parameters [sg13g2::${kind}_defaults]
        foreach {key value} [list w [dict get $device w] l [dict get $device l] nf 1 m 1 \
                topc 0 botc 0 viasrc 0 viadrn 0 viagate 0] {
            dict set parameters $key $value
        }
        set half_x [expr {[rule Cnt_a] + [rule Cnt_c] + [rule Cnt_f] + [dict get $device l] / 2.0}]
        if {$type eq "n"} {
            set llx [expr {$x - $half_x}]
            set lly [expr {[dict get $template nmos_bottom] - [rule Gat_c]}]
        } else {
            set llx [expr {$x - $half_x - [rule NW_c]}]
            set lly [expr {[dict get $template pmos_top] - [dict get $device w] - [rule NW_c]}]
        }
        box [um $llx] [um $lly] [um $llx] [um $lly]
        set instance [string tolower [dict get $device name]]
        magic::gencell sg13g2::$kind $instance {*}$parameters
        incr index
    }
    select clear

    # gate poly and contacts
    set pad_half [expr {[rule Cnt_a] / 2.0 + [rule Cnt_d]}]
    set cut_half [expr {[rule Cnt_a] / 2.0}]
    foreach poly [dict get $plan polys] {
        lassign $poly x y1 y2 length
        set poly_half [expr {$length / 2.0}]
        paint_rect poly [expr {$x - $poly_half}] [expr {min($y1, $y2)}] [expr {$x + $poly_half}] [expr {max($y1, $y2)}]
    }
    foreach pad [dict get $plan gate_contacts] {
        lassign $pad x y
        paint_rect poly [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]
        paint_rect polycont [expr {$x - $cut_half}] [expr {$y - $cut_half}] [expr {$x + $cut_half}] [expr {$y + $cut_half}]
    }

    # guard strips and NWell
    set tap_half [expr {[rule Cnt_a] / 2.0 + [rule Cnt_c]}]
    # The ptap strip runs to both sides, so that abutted strips and their
    # pSD merge instead of leaving a pSD gap under pSD_b.
    set y [dict get $template ptap_y]
    paint_rect psubdiff 0 [expr {$y - $tap_half}] $width [expr {$y + $tap_half}]
    # The ntap strip runs to both sides too, so that abutted strips close
    # the ring, and the NWell reaches NW_e past the sides to enclose it.
    set y [dict get $template ntap_y]
    paint_rect nsubdiff 0 [expr {$y - $tap_half}] $width [expr {$y + $tap_half}]
    paint_rect nwell [expr {-[rule NW_e]}] [dict get $template nwell_y] [expr {$width + [rule NW_e]}] $height
    foreach tap [dict get $plan taps] {
        lassign $tap net x y
        set layer [expr {$net eq "VSUB" ? "psubdiffcont" : "nsubdiffcont"}]
        paint_rect $layer [expr {$x - $cut_half}] [expr {$y - $cut_half}] [expr {$x + $cut_half}] [expr {$y + $cut_half}]
    }

    # metal and vias
    set via_half [expr {[rule V1_a] / 2.0 + [rule grid]}]
    foreach shape [dict get $plan shapes] {
        lassign $shape name x1 y1 x2 y2 net kind
        if {$kind eq "keepout"} continue
        switch -- $name {
            m1 {paint_rect metal1 $x1 $y1 $x2 $y2}
            m2 {paint_rect metal2 $x1 $y1 $x2 $y2}
            v1 {
                set x [expr {($x1 + $x2) / 2.0}]
                set y [expr {($y1 + $y2) / 2.0}]
                paint_rect via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
            }
        }
    }

    # Port labels cover their pin pad, rail or track, so that the GDS
    # carries pin shapes and tells ports from named inner nodes. They are
    # sticky, because Magic otherwise trims a label to the Metal1 beside a
    # via or gate contact in the pad and moves it off the pin grid.
    set places [dict create]
    set pad_x [expr {[dict get $template pad_width] / 2.0}]
    set pad_y [expr {[dict get $template pad_height] / 2.0}]
    dict for {port place} [dict get $plan pins] {
        dict set places $port [concat $place $pad_x $pad_y metal1]
    }
    set rail [expr {[dict get $template rail_width] / 2.0}]
    set track [expr {[dict get $template track_width] / 2.0}]
    foreach {port layer y half} [list VSS metal1 0.0 $rail VDD metal1 $height $rail \
            VSUB metal2 [dict get $template vsub_track_y] $track VNW metal2 [dict get $template vnw_track_y] $track] {
        dict set places $port [list [expr {$width / 2.0}] $y [expr {$width / 2.0}] $half $layer]
    }
    set clock_net [dict get $netlist notes clock]
    set driven {}
    foreach device [dict get $netlist devices] {
        lappend driven [dict get $device d] [dict get $device s]
    }
    # name the internal dynamic nodes for the coupling extraction
    foreach node [dict get $netlist notes dynamic] {
        if {$node in [dict get $netlist ports]} continue
        foreach contact [dict get $plan contacts] {
            lassign $contact type column x y1 y2 net
            if {$net eq $node} {
                set y [expr {($y1 + $y2) / 2.0}]
                box [um $x] [um $y] [um $x] [um $y]
                label $node c metal1
                break
            }
        }
    }

    set index 1
    foreach port [dict get $netlist ports] {
        lassign [dict get $places $port] x y half_x half_y layer
        box [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]] [um [expr {$x + $half_x}]] [um [expr {$y + $half_y}]]
        label $port c -$layer
        port make $index
        if {$port in {VDD VNW}} {
            port use power
            port class inout
        } elseif {$port in {VSS VSUB}} {
            port use ground
            port class inout
        } else {
            port use [expr {$port eq $clock_net ? "clock" : "signal"}]
            port class [expr {$port in $driven ? "output" : "input"}]
        }
        incr index
    }

    # boundary, abstract properties and output
    box 0 0 [um $width] [um $height]
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite gs_slice
    property LEFsymmetry "X Y"
    select top cell
    set here [pwd]
    cd $mag_dir
    save $cell
    writeall force $cell {*}[cellname list children $cell]
    cd $here
    gds write [file join [file normalize [file join $out gds]] $cell.gds]

    # extract with coupling, for the clock disturbance in the report
    set extracted [file normalize [file join $out ext $cell]]
    file delete -force $extracted
    file mkdir $extracted
    extract path $extracted
    extract do coupling
    extract all
}

# Write and print the cell report.
proc ::gusset::synth_report {cell netlist template plan out seconds} {
    set lines {}
    set width [dict get $plan width]
    set height [dict get $plan height]
    lappend lines "# generated by: gusset synth $cell [dict get $netlist path]"
    lappend lines [format "cell %s: %.2f x %.2f um, %.2f um2, %d devices drawn as %d transistors, %d sites" $cell $width $height \
        [expr {$width * $height}] [llength [dict get $netlist devices]] [llength [dict get $plan devices]] \
        [expr {int(round($width / [dict get $template site]))}]]
    lassign [dict get $plan attempts] tried placement extra orders separate
    set limit [expr {2 * $::gusset::synth_placements * ($::gusset::synth_shifts + 1) * ($::gusset::synth_extra_sites + 1)}]
    lappend lines "routed in phase [expr {$separate + 1}] of 2 at layout $tried of at most $limit, device order $placement of up to $::gusset::synth_placements, $extra of up to $::gusset::synth_extra_sites sites above the least width, $orders of the phase's $::gusset::synth_order_budget route orders, up to $::gusset::synth_ripup_tries access spots tried for each pin"
    dict for {port spot} [dict get $plan access] {
        lassign $spot x y rects how
        set escape [lindex $rects 1]
        lassign $escape - low - high
        lappend lines [format "pin %s: access point at %.3f %.3f, Metal2 escape %s from %.3f to %.3f, %s" $port $x $y \
            [expr {$high - $y > $y - $low ? "up" : "down"}] $low $high $how]
    }
    set f_dist [dict get $template f_dist]
    dict for {node load} [dict get $netlist notes loads] {
        lappend lines [format "output %s: C_n counts its least external load of %.2f fF" $node $load]
    }
    if {[dict size [dict get $plan distances]]} {
        lappend lines "coupling to the clock: routed estimate and Magic's extraction of the drawn cell; dV/VDD from the extraction"
        lappend lines [format "%-8s %7s %8s %8s %9s %9s %9s %7s  %s" node d_clk_um run_um C_n_fF routed_aF magic_aF spacing dV/VDD result]
        dict for {node entry} [dict get $plan distances] {
            set share [dict get $entry dv_share]
            set extracted [expr {[dict exists $entry extracted_af] ? [format %.1f [dict get $entry extracted_af]] : "-"}]
            lappend lines [format "%-8s %7.3f %8.3f %8.3f %9.1f %9s %9.3f %7.4f  %s" $node [dict get $entry d_clk] \
                [dict get $entry run] [dict get $entry node_ff] [dict get $entry coupled_af] $extracted \
                [dict get $entry spacing] $share [expr {$share <= $f_dist + 1e-9 ? "within f_dist" : "above f_dist $f_dist"}]]
        }
    } else {
        lappend lines "no dynamic nodes"
    }
    lappend lines [format "synthesis time %.1f s" $seconds]
    file mkdir [file join $out reports]
    set channel [open [file join $out reports $cell.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join [lrange $lines 1 end] \n]
}

# Coupling between each dynamic node and the clock in Magic's extraction
# of the drawn cell, replacing the router's own estimate in the report.
proc ::gusset::extracted_coupling {cell netlist template plan out} {
    set clock_net [dict get $netlist notes clock]
    set distances [dict get $plan distances]
    if {$clock_net eq "" || ![dict size $distances]} {
        return $plan
    }
    set path [file join $out ext $cell $cell.ext]
    if {![file readable $path]} {
        error "gusset synth: no extraction $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set scale ""
    set coupled [dict create]
    set named {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^scale\s+(\S+)\s+(\S+)\s+(\S+)} $line -> resistance capacitance lambda]} {
            set scale $capacitance
        }
        if {[regexp {^node\s+"([^"]+)"} $line -> name]} {
            lappend named $name
        }
        if {![string match "cap *" $line]} continue
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            error "gusset synth: $path:$number: cannot read \"$line\""
        }
        lassign $line - a b value
        foreach {node other} [list $a $b $b $a] {
            if {$other eq $clock_net && [dict exists $distances $node]} {
                dict set coupled $node [expr {[dict exists $coupled $node] ? [dict get $coupled $node] + $value : $value}]
            }
        }
    }
    if {$scale eq "" || ![string is double -strict $scale]} {
        error "gusset synth: $path: no scale line"
    }

    # an unnamed node would read as no coupling at all
    foreach node [concat [list $clock_net] [dict keys $distances]] {
        if {$node ni $named} {
            error "gusset synth: $path: no node named $node, so its coupling cannot be read"
        }
    }
    set f_dist [dict get $template f_dist]
    dict for {node entry} $distances {
        set af [expr {[dict exists $coupled $node] ? [dict get $coupled $node] * $scale : 0.0}]
        set node_ff [dict get $entry node_ff]
        dict set entry extracted_af $af
        dict set entry dv_share [expr {$af / 1000.0 / ($af / 1000.0 + $node_ff)}]
        dict set distances $node $entry
    }
    dict set plan distances $distances
    return $plan
}
