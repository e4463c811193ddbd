# slice template

namespace eval ::gusset {
    variable template {}
}

proc ::gusset::snap_up {value} {
    set grid [rule grid]
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

proc ::gusset::snap_down {value} {
    set grid [rule grid]
    return [expr {floor($value / $grid + 1e-6) * $grid}]
}

proc ::gusset::fmt {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {set text 0.000}
    return $text
}

# Band edges of the slice, bottom to top, from the loaded rules.
proc ::gusset::template_compute {pitch site guard {nmos_share 0.4}} {
    if {$guard ne "m2track"} {
        error "gusset template: unknown guard style \"$guard\" (known: m2track)"
    }
    foreach {name value} [list pitch $pitch site $site] {
        if {![string is double -strict $value] || $value <= 0} {
            error "gusset template: -$name must be a positive number, got \"$value\""
        }
    }
    if {![string is double -strict $nmos_share] || $nmos_share <= 0 || $nmos_share >= 1} {
        error "gusset template: -nmos must lie between 0 and 1, got \"$nmos_share\""
    }
    set grid [rule grid]
    foreach {name value} [list pitch $pitch site $site] {
        if {abs($value / $grid - round($value / $grid)) > 1e-6} {
            error "gusset template: -$name $value is off the [rule grid] um grid"
        }
    }

    # rails and pads
    set rail_width [rule M1_e_w]
    set rail_half [expr {$rail_width / 2.0}]
    set pad_height [expr {max([rule Cnt_a], [rule V1_a] + 2 * [rule V1_c])}]
    set pad_width [expr {max([rule Cnt_a] + 2 * [rule M1_c1], [rule V1_a] + 2 * [rule V1_c1])}]
    set track_width [expr {max([rule Mn_a], [rule V1_a] + 2 * [rule Mn_c])}]
    set tap_half [expr {[rule Cnt_a] / 2.0 + [rule Cnt_c]}]

    # ptap strip and VSUB track
    set ptap_y [expr {$rail_half + [rule M1_b] + $pad_height / 2.0}]
    set ptap_top [expr {$ptap_y + $tap_half}]
    set psd_low [expr {$ptap_top + [rule pSD_c1]}]

    # clock band
    set clock_y [expr {$ptap_y + $track_width + [rule Mn_b]}]
    set clock_top [expr {$clock_y + $track_width / 2.0}]

    # NMOS region: a via on the lowest contact of the narrowest device must
    # keep the Metal2 spacing from the clock track
    set via_clear [expr {$clock_top + [rule Mn_b] + $track_width / 2.0 - [rule Cnt_c] - [rule Cnt_a] / 2.0}]
    set nmos_bottom [expr {max($ptap_top + [rule Act_b], $psd_low + [rule pSD_j],
        $ptap_top + [rule Gat_c] + [rule Gat_d], $via_clear)}]

    # ntap strip and VNW track, mirrored at the top edge
    set ntap_y [expr {$pitch - $ptap_y}]
    set ntap_bottom [expr {$ntap_y - $tap_half}]

    # PMOS region: the pSD around each gate must stop short of the ntap
    set pmos_top [expr {min($ntap_bottom - [rule Act_b], $ntap_bottom - [rule pSD_d1] - [rule pSD_i],
        $ntap_bottom - [rule Gat_c] - [rule Gat_d])}]

    # NMOS to PMOS gap with the NWell edge
    set gap [expr {max([rule NW_c] + [rule NW_d], [rule pSD_i] + [rule pSD_j])}]
    set budget [expr {$pmos_top - $nmos_bottom - $gap}]
    if {$budget < 2 * [rule Act_a]} {
        set needed [expr {$nmos_bottom + $gap + 2 * [rule Act_a] + ($pitch - $pmos_top)}]
        error [format "gusset template: bands need %.3f um but the pitch is %.3f um (short by %.3f um)" \
            $needed $pitch [expr {$needed - $pitch}]]
    }
    set nwell_y [snap_down [expr {$nmos_bottom + $nmos_share * $budget + [rule NW_d]}]]
    set nmos_top [expr {$nwell_y - [rule NW_d]}]
    set pmos_bottom [expr {$nwell_y + [rule NW_c]}]

    # pin tracks between the rails
    set pin_pitch [expr {$pitch / 12.0}]
    set pin_tracks {}
    for {set j 1} {$j < 12} {incr j} {
        lappend pin_tracks [fmt [snap_down [expr {$j * $pin_pitch}]]]
    }

    set result [dict create \
        pitch [fmt $pitch] site [fmt $site] guard $guard \
        rail_width [fmt $rail_width] \
        pad_width [fmt $pad_width] pad_height [fmt $pad_height] \
        track_width [fmt $track_width] \
        ptap_y [fmt $ptap_y] ptap_bottom [fmt [expr {$ptap_y - $tap_half}]] ptap_top [fmt $ptap_top] \
        vsub_track_y [fmt $ptap_y] \
        psd_low [fmt $psd_low] \
        clock_track_y [fmt $clock_y] clock_inset [fmt [expr {[rule Mn_b] / 2.0}]] \
        nmos_bottom [fmt $nmos_bottom] nmos_top [fmt $nmos_top] \
        nwell_y [fmt $nwell_y] \
        pmos_bottom [fmt $pmos_bottom] pmos_top [fmt $pmos_top] \
        gap_height [fmt [expr {$pmos_bottom - $nmos_top}]] \
        psd_high [fmt [expr {$pmos_top + [rule pSD_i]}]] \
        ntap_y [fmt $ntap_y] ntap_bottom [fmt $ntap_bottom] ntap_top [fmt [expr {$ntap_y + $tap_half}]] \
        vnw_track_y [fmt $ntap_y] \
        pin_pitch [fmt $pin_pitch] pin_tracks $pin_tracks pin_grid [fmt $site] \
        column [fmt [expr {[rule Cnt_a] / 2.0 + [rule Cnt_f] + [rule Gat_a] / 2.0}]] \
        nmos_share $nmos_share f_dist 0.05]
    return $result
}

proc ::gusset::command_template {args} {
    if {[lindex $args 0] ne "slice"} {
        error "gusset template: usage: gusset template slice -pitch P -site S -guard m2track ?-out FILE?"
    }
    set options [dict create -pitch 5.04 -site 0.48 -guard m2track -out template/slice.tcl -nmos 0.4]
    foreach {key value} [lrange $args 1 end] {
        if {![dict exists $options $key]} {
            error "gusset template: unknown option \"$key\""
        }
        dict set options $key $value
    }
    set result [template_compute [dict get $options -pitch] [dict get $options -site] \
        [dict get $options -guard] [dict get $options -nmos]]

    # write the recorded template
    set out [dict get $options -out]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel "# generated by: gusset template slice -pitch [dict get $options -pitch] -site [dict get $options -site] -guard [dict get $options -guard] -nmos [dict get $options -nmos]"
    puts $channel "# rules from [file tail [lindex [rules_source] 0]] merged with [file tail [lindex [rules_source] 1]]"
    foreach {key value} $result {
        puts $channel [list set slice($key) $value]
    }
    close $channel
    variable template $result
    puts "gusset template: wrote $out (NMOS [fmt [expr {[dict get $result nmos_top] - [dict get $result nmos_bottom]}]] um, PMOS [fmt [expr {[dict get $result pmos_top] - [dict get $result pmos_bottom]}]] um)"
    return $result
}

# Read a recorded template file into a dict.
proc ::gusset::template_read {path} {
    if {![file readable $path]} {
        error "gusset: template file $path is missing"
    }
    set interp [interp create -safe]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        error "gusset: template file $path: $message"
    }
    set result [dict create]
    foreach key [lsort [$interp eval {array names slice}]] {
        dict set result $key [$interp eval [list set slice($key)]]
    }
    interp delete $interp

    # every recorded key must be there, numbers as numbers
    foreach key {pitch site rail_width pad_width pad_height track_width ptap_y ptap_bottom ptap_top
            vsub_track_y psd_low clock_track_y clock_inset nmos_bottom nmos_top nwell_y pmos_bottom pmos_top
            gap_height psd_high ntap_y ntap_bottom ntap_top vnw_track_y pin_pitch pin_grid column f_dist} {
        if {![dict exists $result $key]} {
            error "gusset: template file $path: no value for $key"
        }
        if {![string is double -strict [dict get $result $key]]} {
            error "gusset: template file $path: $key is \"[dict get $result $key]\", not a number"
        }
    }
    foreach key {guard pin_tracks} {
        if {![dict exists $result $key]} {
            error "gusset: template file $path: no value for $key"
        }
    }
    foreach track [dict get $result pin_tracks] {
        if {![string is double -strict $track]} {
            error "gusset: template file $path: pin track \"$track\" is not a number"
        }
    }
    variable template $result
    return $result
}
