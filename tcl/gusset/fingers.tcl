# device fingers

namespace eval ::gusset {
    variable finger_limit 32
}

# Fingers of every device, as devices of their own: m copies of ng
# fingers, each copy folded into more fingers where its fingers would not
# fit the band. The kit's Magic generator draws a device symmetric about
# its centre on the 5 nm grid, so it draws w = 0.665 um as 0.67 um and
# l = 0.135 um as 0.14 um; widths and lengths therefore go in steps of two
# grid steps. Finger widths add up exactly to the device width, so where
# equal fingers would be off that step some are one step wider. Unequal
# fingers cannot share a contact (a narrower gate beside wider diffusion
# breaks Gat.d), and the chain search breaks the diffusion between them.
proc ::gusset::finger_devices {netlist template} {
    set grid [expr {2 * [rule grid]}]
    set narrowest [expr {[rule Cnt_a] + 2 * [rule Cnt_c]}]
    set rooms [dict create \
        n [expr {[dict get $template nmos_top] - [dict get $template nmos_bottom]}] \
        p [expr {[dict get $template pmos_top] - [dict get $template pmos_bottom]}]]
    set result {}
    set names [dict create]
    foreach device [dict get $netlist devices] {
        dict set names [string tolower [dict get $device name]] [dict get $device where]
    }
    foreach device [dict get $netlist devices] {
        set name [dict get $device name]
        set where [dict get $device where]
        foreach key {w l} {
            set value [dict get $device $key]
            if {abs($value / $grid - round($value / $grid)) > 1e-6} {
                error "$where: device $name has $key=$value um, off the [format %g [expr {$grid * 1000}]] nm step in which the kit's device generator draws"
            }
        }
        set room [dict get $rooms [dict get $device type]]
        set widths [finger_widths [dict get $device w] [dict get $device nf] $room $grid]
        set count [expr {[dict get $device m] * [llength $widths]}]
        if {$count > $::gusset::finger_limit} {
            error "$where: device $name needs $count fingers (m=[dict get $device m], [llength $widths] for each copy), more than the $::gusset::finger_limit that one cell draws"
        }
        if {[tcl::mathfunc::min {*}$widths] < $narrowest - 1e-9} {
            error "$where: device $name has w=[dict get $device w] um in [llength $widths] [expr {[llength $widths] == 1 ? "finger" : "fingers"}] of [fmt [tcl::mathfunc::min {*}$widths]] um; a contacted finger needs at least $narrowest um (Cnt_a + 2 Cnt_c)"
        }
        set index 0
        for {set copy 0} {$copy < [dict get $device m]} {incr copy} {
            foreach width $widths {
                incr index
                set finger $device
                dict set finger w $width
                dict set finger nf 1
                dict set finger m 1
                dict set finger parent $name
                if {$count > 1} {
                    # Magic takes a second instance of one name for the first
                    set finger_name ${name}_$index
                    if {[dict exists $names [string tolower $finger_name]]} {
                        error "$where: finger $index of device $name would be named $finger_name, the name of the device at [dict get $names [string tolower $finger_name]]"
                    }
                    dict set finger name $finger_name
                }
                lappend result $finger
            }
        }
    }
    return $result
}

# Widths of the fewest fingers, at least `fingers`, whose widest fits
# `room`, as equal as the grid allows.
proc ::gusset::finger_widths {width fingers room grid} {
    set units [expr {int(round($width / $grid))}]
    set limit [expr {int(floor($room / $grid + 1e-6))}]
    set count [expr {max($fingers, int(ceil(double($units) / $limit)))}]
    set base [expr {$units / $count}]
    set wider [expr {$units % $count}]
    set widths {}
    for {set index 0} {$index < $count} {incr index} {
        set step_count [expr {$index < $count - $wider ? $base : $base + 1}]
        lappend widths [expr {round($step_count * $grid * 1e6) / 1e6}]
    }
    return $widths
}
