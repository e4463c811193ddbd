# clock distance for dynamic nodes

# Device capacitances from the kit's PSP parameters: gate oxide in fF/um2,
# junction bottom in fF/um2, junction sidewall and gate edge in fF/um.
proc ::gusset::device_capacitance {kit} {
    set path [file join $kit libs.tech ngspice models sg13g2_moslv_parm.lib]
    if {![file readable $path]} {
        error "gusset: model file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach key {toxo epsroxo cjorbot cjorsti cjorgat} {
        if {![regexp "\\m$key\\s*=\\s*'?(\[0-9.eE+-\]+)" $text -> value]} {
            error "gusset: $path: no $key found"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "gusset: $path: $key \"$value\" is not a positive number"
        }
        dict set values $key $value
    }
    # F/m2 is 1e3 fF/um2 and F/m is 1e9 fF/um
    return [dict create \
        oxide [expr {[dict get $values epsroxo] * 8.8541878e-12 / [dict get $values toxo] * 1e3}] \
        bottom [expr {[dict get $values cjorbot] * 1e3}] \
        sidewall [expr {[dict get $values cjorsti] * 1e9}] \
        gate_edge [expr {[dict get $values cjorgat] * 1e9}]]
}

# Magic's nominal sidewall coupling of a layer, {k d0}.
proc ::gusset::sidewall {layer} {
    return [list [rule cap.$layer.sidewall] [rule cap.$layer.sidewall.offset]]
}

# Smallest spacing from a clock wire that keeps the disturbance of a node
# holding capacitance node_ff within f_dist of the supply, for a parallel
# run of length_um. coupling is {k d0} in aF/um and um.
proc ::gusset::clock_distance {node_ff length_um coupling f_dist rule_spacing} {
    lassign $coupling k offset
    if {$node_ff <= 0 || $length_um <= 0} {
        error "gusset: clock distance needs a positive node capacitance and run length"
    }
    if {$f_dist <= 0 || $f_dist >= 1} {
        error "gusset: f_dist must lie between 0 and 1, got $f_dist"
    }
    set allowed_af [expr {$f_dist / (1.0 - $f_dist) * $node_ff * 1000.0}]
    set distance [expr {$length_um * $k / $allowed_af - $offset}]
    return [expr {max($rule_spacing, [snap_up $distance])}]
}

# Disturbance on a node, as a share of the supply.
proc ::gusset::clock_disturbance {node_ff length_um coupling distance} {
    lassign $coupling k offset
    set coupled [expr {$length_um * $k / ($distance + $offset) / 1000.0}]
    return [expr {$coupled / ($coupled + $node_ff)}]
}

# Non-overlapping rectangles covering a union, merged along x.
proc ::gusset::union_rects {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set result {}
    for {set j 0} {$j < [llength $ys] - 1} {incr j} {
        set ya [lindex $ys $j]
        set yb [lindex $ys [expr {$j + 1}]]
        set ym [expr {($ya + $yb) / 2.0}]
        set open ""
        for {set i 0} {$i < [llength $xs] - 1} {incr i} {
            set xa [lindex $xs $i]
            set xb [lindex $xs [expr {$i + 1}]]
            set xm [expr {($xa + $xb) / 2.0}]
            set covered 0
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$xm > $x1 && $xm < $x2 && $ym > $y1 && $ym < $y2} {set covered 1; break}
            }
            if {$covered && $open eq ""} {set open $xa}
            if {!$covered && $open ne ""} {
                lappend result [list $open $ya $xa $yb]
                set open ""
            }
        }
        if {$open ne ""} {lappend result [list $open $ya [lindex $xs end] $yb]}
    }
    return $result
}

# Remove the parts of [low, high] that the given intervals cover.
proc ::gusset::interval_left {low high covers} {
    set pieces [list [list $low $high]]
    foreach cover $covers {
        lassign $cover a b
        set next {}
        foreach piece $pieces {
            lassign $piece p q
            if {$b <= $p || $a >= $q} {lappend next $piece; continue}
            if {$a > $p} {lappend next [list $p $a]}
            if {$b < $q} {lappend next [list $b $q]}
        }
        set pieces $next
    }
    set total 0.0
    foreach piece $pieces {set total [expr {$total + [lindex $piece 1] - [lindex $piece 0]}]}
    return $total
}

# Sidewall coupling in aF between a node and the clock on one layer, in
# Magic's form k L / (d + d0), counting only facing edges with nothing
# else between them. Also returns the coupled run in um.
proc ::gusset::clock_coupling {shapes layer node clock coupling {reach 8.0}} {
    lassign $coupling k offset
    set by_net [dict create]
    foreach shape $shapes {
        lassign $shape name x1 y1 x2 y2 net
        if {$name ne $layer} continue
        dict lappend by_net $net [list $x1 $y1 $x2 $y2]
    }
    if {![dict exists $by_net $node] || ![dict exists $by_net $clock]} {
        return [list 0.0 0.0]
    }
    set all {}
    dict for {net rects} $by_net {
        foreach rect [union_rects $rects] {lappend all [concat $rect $net]}
    }
    set total 0.0
    set run 0.0
    foreach a $all {
        lassign $a ax1 ay1 ax2 ay2 anet
        if {$anet ne $node} continue
        foreach b $all {
            lassign $b bx1 by1 bx2 by2 bnet
            if {$bnet ne $clock} continue
            set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$overlap_x > 1e-9 && $overlap_y < -1e-9} {
                set distance [expr {-$overlap_y}]
                set gap [list [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}] [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}]]
                set along x
            } elseif {$overlap_y > 1e-9 && $overlap_x < -1e-9} {
                set distance [expr {-$overlap_x}]
                set gap [list [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}]]
                set along y
            } else {
                continue
            }
            if {$distance > $reach || $distance + $offset <= 0} continue
            lassign $gap gx1 gy1 gx2 gy2
            set covers {}
            foreach c $all {
                lassign $c cx1 cy1 cx2 cy2
                if {$cx2 <= $gx1 + 1e-9 || $cx1 >= $gx2 - 1e-9 || $cy2 <= $gy1 + 1e-9 || $cy1 >= $gy2 - 1e-9} continue
                lappend covers [expr {$along eq "x" ? [list $cx1 $cx2] : [list $cy1 $cy2]}]
            }
            set length [expr {$along eq "x" ? [interval_left $gx1 $gx2 $covers] : [interval_left $gy1 $gy2 $covers]}]
            if {$length <= 0} continue
            set total [expr {$total + $length * $k / ($distance + $offset)}]
            set run [expr {$run + $length}]
        }
    }
    return [list $total $run]
}

# Wiring capacitance to substrate in fF, from Magic's area and perimeter
# coefficients. The perimeter is taken as twice the wire length.
proc ::gusset::wire_capacitance {shapes node} {
    set total 0.0
    foreach {name width} [list m1 [rule M1_a] m2 [rule Mn_a]] {
        set rects {}
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2 net
            if {$layer eq $name && $net eq $node} {lappend rects [list $x1 $y1 $x2 $y2]}
        }
        if {![llength $rects]} continue
        set area [route::union_area $rects]
        set perimeter [expr {2.0 * $area / $width}]
        set total [expr {$total + $area * [rule cap.$name.areacap] + $perimeter * [rule cap.$name.perimeter]}]
    }
    return [expr {$total / 1000.0}]
}
