# grid router for Metal1 and Metal2

namespace eval ::gusset::route {
    variable xs {}
    variable ys {}
    variable shapes {}
    variable block
    variable layer
    variable special {}
    variable via_cost 0.6
    variable bend_cost 0.15
    variable against 1.6
    variable partners
    variable sidewall
    variable coupling_weight 0.02
    # 0 while a search keeps to the layer it starts on
    variable vias_allowed 1
}

# Pairs of nets that pay for running side by side, with each layer's
# sidewall coefficient {k d0}.
proc ::gusset::route::couple {pairs coefficients} {
    variable partners
    variable sidewall
    array unset partners
    array unset sidewall
    foreach pair $pairs {
        lassign $pair a b
        lappend partners($a) $b
        lappend partners($b) $a
    }
    array set sidewall $coefficients
}

# Shapes of the nets that pay for running beside a net, by layer, gathered
# once for each search.
proc ::gusset::route::partner_rects {net} {
    variable partners
    variable shapes
    set result [dict create m1 {} m2 {}]
    if {![info exists partners($net)]} {return $result}
    foreach shape $shapes {
        lassign $shape name x1 y1 x2 y2 owner kind
        if {$owner in $partners($net) && [dict exists $result $name] && $kind ne "keepout"} {
            dict lappend result $name [list $x1 $y1 $x2 $y2]
        }
    }
    return $result
}

# Extra cost per um of wire at a grid point, from the nearest partner shape.
proc ::gusset::route::coupling_cost {name rects x y} {
    variable sidewall
    variable layer
    variable coupling_weight
    if {![llength $rects] || ![info exists sidewall($name)]} {return 0.0}
    lassign $sidewall($name) k offset
    set half [expr {[lindex $layer($name) 0] / 2.0}]
    set total 0.0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set distance [expr {max($x1 - $x, $x - $x2, $y1 - $y, $y - $y2) - $half}]
        if {$distance > 2.0 || $distance + $offset <= 0} continue
        set total [expr {max($total, $k / ($distance + $offset))}]
    }
    return [expr {$total * $coupling_weight}]
}

# Start a routing area with its grid lines and layer rules.
# Each layer entry: name width spacing xmin xmax. Special spacings
# are {netA netB distance} and apply in both orders.
proc ::gusset::route::init {xlines ylines layers special_spacing} {
    variable xs [lsort -real -unique $xlines]
    variable ys [lsort -real -unique $ylines]
    variable shapes {}
    variable block
    variable layer
    variable special $special_spacing
    array unset block
    array unset layer
    foreach entry $layers {
        lassign $entry name width spacing xmin xmax pad_x pad_y
        set layer($name) [list $width $spacing $xmin $xmax $pad_x $pad_y]
    }
    variable cut_size [::gusset::rule V1_a]
    variable cut_space [::gusset::rule V1_b]
}

proc ::gusset::route::spacing {name net other} {
    variable layer
    variable special
    set base [lindex $layer($name) 1]
    foreach entry $special {
        lassign $entry a b distance
        if {($a eq $net && $b eq $other) || ($b eq $net && $a eq $other)} {
            set base [expr {max($base, $distance)}]
        }
    }
    return $base
}

# Indices of the sorted lines inside [low, high], exclusive of the ends.
proc ::gusset::route::span {lines low high} {
    set result {}
    set index 0
    foreach value $lines {
        if {$value > $low + 1e-6 && $value < $high - 1e-6} {
            lappend result $index
        }
        incr index
    }
    return $result
}

# Add a shape and mark the grid points that other nets may no longer use.
proc ::gusset::route::add {name x1 y1 x2 y2 net {kind wire}} {
    variable shapes
    variable block
    variable layer
    variable xs
    variable ys
    variable special
    lappend shapes [list $name $x1 $y1 $x2 $y2 $net $kind]
    if {$name eq "v1"} {
        variable cut_size
        variable cut_space
        set reach [expr {$cut_space + $cut_size / 2.0}]
        foreach i [span $xs [expr {$x1 - $reach}] [expr {$x2 + $reach}]] {
            foreach j [span $ys [expr {$y1 - $reach}] [expr {$y2 + $reach}]] {
                lappend block(cut,$i,$j) $net
            }
        }
        return
    }
    if {![info exists layer($name)]} return
    lassign $layer($name) width base_spacing xmin xmax pad_x pad_y
    if {$kind in {fixed pin}} {
        foreach i [span $xs [expr {$x1 - 1e-3}] [expr {$x2 + 1e-3}]] {
            foreach j [span $ys [expr {$y1 - 1e-3}] [expr {$y2 + 1e-3}]] {
                lappend block(own,$name,$i,$j) $net
            }
        }
    }

    # largest spacing this net may need
    set spacing $base_spacing
    foreach entry $special {
        if {$net in [lrange $entry 0 1]} {
            set spacing [expr {max($spacing, [lindex $entry 2])}]
        }
    }
    set half [expr {$width / 2.0}]
    foreach {tag hx hy} [list wire $half $half via [expr {$pad_x / 2.0}] [expr {$pad_y / 2.0}]] {
        set reach_x [expr {$spacing + $hx}]
        set reach_y [expr {$spacing + $hy}]
        foreach i [span $xs [expr {$x1 - $reach_x}] [expr {$x2 + $reach_x}]] {
            set x [lindex $xs $i]
            foreach j [span $ys [expr {$y1 - $reach_y}] [expr {$y2 + $reach_y}]] {
                set y [lindex $ys $j]
                set dx [expr {max($x1 - ($x + $hx), ($x - $hx) - $x2)}]
                set dy [expr {max($y1 - ($y + $hy), ($y - $hy) - $y2)}]
                lappend block($tag,$name,$i,$j) [list $net [expr {max($dx, $dy)}]]
            }
        }
    }
}

proc ::gusset::route::free {tag name i j net} {
    variable block
    variable xs
    variable layer
    lassign $layer($name) width base xmin xmax pad_x
    set x [lindex $xs $i]
    set half [expr {$tag eq "wire" ? $width / 2.0 : $pad_x / 2.0}]
    if {$x - $half < $xmin - 1e-6 || $x + $half > $xmax + 1e-6} {
        return 0
    }
    if {![info exists block($tag,$name,$i,$j)]} {return 1}
    # inside its own terminal a net keeps only the rule spacing
    set own [expr {[info exists block(own,$name,$i,$j)] && $net in $block(own,$name,$i,$j)}]
    foreach entry $block($tag,$name,$i,$j) {
        lassign $entry other distance
        if {$other eq $net} continue
        set needed [expr {$own ? $base : [spacing $name $net $other]}]
        if {$distance < $needed - 1e-6} {return 0}
    }
    return 1
}

proc ::gusset::route::via_free {i j net} {
    variable block
    if {![free via m1 $i $j $net] || ![free via m2 $i $j $net]} {return 0}
    if {[info exists block(cut,$i,$j)]} {return 0}
    return 1
}

# Grid points of a layer whose wire square lies inside the given rectangles.
proc ::gusset::route::inside {name rects} {
    variable xs
    variable ys
    variable layer
    set half [expr {[lindex $layer($name) 0] / 2.0}]
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {$x1 + $half}]
        set y1 [expr {$y1 + $half}]
        set x2 [expr {$x2 - $half}]
        set y2 [expr {$y2 - $half}]
        set index 0
        foreach x $xs {
            if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6} {
                set jndex 0
                foreach y $ys {
                    if {$y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} {
                        lappend result "$name,$index,$jndex"
                    }
                    incr jndex
                }
            }
            incr index
        }
    }
    return [lsort -unique $result]
}

# Shortest path from the tree to the target points, by Dijkstra on the grid.
proc ::gusset::route::search {net sources targets} {
    variable vias_allowed
    variable xs
    variable ys
    variable layer
    variable via_cost
    variable bend_cost
    variable against
    array set target {}
    foreach node $targets {set target($node) 1}
    array set cost {}
    array set from {}
    array set bucket {}
    array set last_via {}
    set nearby [partner_rects $net]
    variable cut_size
    variable cut_space
    set via_pitch [expr {$cut_size + $cut_space}]
    set unit 0.005
    foreach node $sources {
        lassign [split $node ,] name i j
        if {![free wire $name $i $j $net]} continue
        set cost($node) 0.0
        set from($node) ""
        lappend bucket(0) $node
    }
    set count 0
    set limit [expr {20 * [llength $xs] * [llength $ys]}]
    set level 0
    set top 0
    foreach key [array names bucket] {set top [expr {max($top, $key)}]}
    while {1} {
        while {$level <= $top && ![info exists bucket($level)]} {incr level}
        if {$level > $top} break
        set node [lindex $bucket($level) 0]
        set bucket($level) [lrange $bucket($level) 1 end]
        if {![llength $bucket($level)]} {unset bucket($level)}
        set here [expr {$level * $unit}]
        if {$here > $cost($node) + $unit / 2.0} continue
        set here $cost($node)
        if {[info exists target($node)]} {
            set path [list $node]
            while {$from($node) ne ""} {
                set node $from($node)
                set path [linsert $path 0 $node]
            }
            return $path
        }
        if {[incr count] > $limit} break
        lassign [split $node ,] name i j
        set previous $from($node)
        set neighbours {}
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= [llength $xs] || $nj >= [llength $ys]} continue
            if {![free wire $name $ni $nj $net]} continue
            set step [expr {abs([lindex $xs $ni] - [lindex $xs $i]) + abs([lindex $ys $nj] - [lindex $ys $j])}]
            # Metal1 runs across and Metal2 along the columns, as in the kit's rows
            if {($name eq "m1" && $di == 0) || ($name eq "m2" && $dj == 0)} {
                set step [expr {$step * $against}]
            }
            if {$previous ne ""} {
                lassign [split $previous ,] pname pi pj
                if {$pname eq $name && (($pi == $i) != ($di == 0))} {
                    set step [expr {$step + $bend_cost}]
                }
            }
            set step [expr {$step * (1.0 + [coupling_cost $name [dict get $nearby $name] [lindex $xs $ni] [lindex $ys $nj]])}]
            lappend neighbours "$name,$ni,$nj" $step
        }
        set other [expr {$name eq "m1" ? "m2" : "m1"}]
        set spaced 1
        if {[info exists last_via($node)]} {
            lassign $last_via($node) vx vy
            if {abs([lindex $xs $i] - $vx) < $via_pitch - 1e-6 && abs([lindex $ys $j] - $vy) < $via_pitch - 1e-6} {
                set spaced 0
            }
        }
        if {$vias_allowed && $spaced && [via_free $i $j $net] && [free wire $other $i $j $net]} {
            # a via pad pays for its coupling like a wire of its own width
            set pad_cost [expr {$via_cost + [lindex $layer(m2) 4] * [coupling_cost m2 [dict get $nearby m2] [lindex $xs $i] [lindex $ys $j]]}]
            lappend neighbours "$other,$i,$j" $pad_cost
        }
        foreach {next step} $neighbours {
            set total [expr {$here + $step}]
            if {![info exists cost($next)] || $total < $cost($next) - 1e-9} {
                set cost($next) $total
                set from($next) $node
                if {[lindex [split $next ,] 0] ne $name} {
                    set last_via($next) [list [lindex $xs $i] [lindex $ys $j]]
                } elseif {[info exists last_via($node)]} {
                    set last_via($next) $last_via($node)
                } else {
                    unset -nocomplain last_via($next)
                }
                set key [expr {int(round($total / $unit))}]
                lappend bucket($key) $next
                if {$key > $top} {set top $key}
            }
        }
    }
    return {}
}

# Turn a grid path into wire and via shapes, one rectangle per straight run.
proc ::gusset::route::commit {net path} {
    variable xs
    variable ys
    variable layer
    set points {}
    foreach node $path {
        lassign [split $node ,] name i j
        lappend points [list $name [lindex $xs $i] [lindex $ys $j]]
    }
    set start [lindex $points 0]
    set previous $start
    set count [llength $points]
    for {set index 1} {$index <= $count} {incr index} {
        set point [expr {$index < $count ? [lindex $points $index] : ""}]
        lassign $start sname sx sy
        lassign $previous pname px py
        set turn 1
        if {$point ne ""} {
            lassign $point name x y
            set turn [expr {$name ne $pname || ($x != $sx && $y != $sy)}]
        }
        if {$turn} {
            if {$previous ne $start} {
                set half [expr {[lindex $layer($sname) 0] / 2.0}]
                add $sname [expr {min($sx, $px) - $half}] [expr {min($sy, $py) - $half}] \
                    [expr {max($sx, $px) + $half}] [expr {max($sy, $py) + $half}] $net
            }
            if {$point ne "" && $name ne $pname} {
                via $px $py $net
            }
            set start $previous
            if {$point ne "" && $name ne $pname} {set start $point}
        }
        set previous $point
    }
}

proc ::gusset::route::via {x y net} {
    variable layer
    variable cut_size
    lassign $layer(m1) w1 s1 a1 b1 pad1_x pad1_y
    lassign $layer(m2) w2 s2 a2 b2 pad2_x pad2_y
    set half [expr {$cut_size / 2.0}]
    add v1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net cut
    add m1 [expr {$x - $pad1_x / 2.0}] [expr {$y - $pad1_y / 2.0}] [expr {$x + $pad1_x / 2.0}] [expr {$y + $pad1_y / 2.0}] $net pad
    add m2 [expr {$x - $pad2_x / 2.0}] [expr {$y - $pad2_y / 2.0}] [expr {$x + $pad2_x / 2.0}] [expr {$y + $pad2_y / 2.0}] $net pad
}

# Connect every terminal of a net. A terminal is a list of {layer x1 y1 x2 y2}.
proc ::gusset::route::connect {net terminals} {
    variable shapes
    if {[llength $terminals] < 2} {return 1}
    set tree [lindex $terminals 0]
    set waiting [lrange $terminals 1 end]
    while {[llength $waiting]} {
        set sources {}
        foreach rect $tree {
            lassign $rect name x1 y1 x2 y2
            lappend sources {*}[inside $name [list [list $x1 $y1 $x2 $y2]]]
        }
        set sources [lsort -unique $sources]
        set targets {}
        set owner_of {}
        set index 0
        foreach terminal $waiting {
            foreach rect $terminal {
                lassign $rect name x1 y1 x2 y2
                foreach node [inside $name [list [list $x1 $y1 $x2 $y2]]] {
                    lappend targets $node
                    dict set owner_of $node $index
                }
            }
            incr index
        }
        set path [search $net $sources $targets]
        if {![llength $path]} {
            return 0
        }
        set before [llength $shapes]
        commit $net $path
        foreach shape [lrange $shapes $before end] {
            lassign $shape name x1 y1 x2 y2
            if {$name in {m1 m2}} {lappend tree [list $name $x1 $y1 $x2 $y2]}
        }
        set reached [dict get $owner_of [lindex $path end]]
        lappend tree {*}[lindex $waiting $reached]
        set waiting [lreplace $waiting $reached $reached]
    }
    return 1
}

# True when a rectangle either touches or keeps the spacing from every
# shape of its own net, so that it makes no notch.
proc ::gusset::route::notch_free {name x1 y1 x2 y2 net} {
    variable shapes
    variable layer
    set spacing [lindex $layer($name) 1]
    foreach shape $shapes {
        lassign $shape other_layer a1 b1 a2 b2 other kind
        if {$other_layer ne $name || $other ne $net || $kind eq "keepout"} continue
        set dx [expr {max($a1 - $x2, $x1 - $a2)}]
        set dy [expr {max($b1 - $y2, $y1 - $b2)}]
        if {$dx <= 1e-6 && $dy <= 1e-6} {
            if {$dx < -1e-6 || $dy < -1e-6} continue
        }
        if {$dx < $spacing - 1e-6 && $dy < $spacing - 1e-6} {return 0}
    }
    return 1
}

# True when a rectangle keeps its spacing from every other net on the layer.
proc ::gusset::route::clear {name x1 y1 x2 y2 net} {
    variable shapes
    variable layer
    lassign $layer($name) width base xmin xmax
    if {$x1 < $xmin - 1e-6 || $x2 > $xmax + 1e-6} {return 0}
    foreach shape $shapes {
        lassign $shape other_layer a1 b1 a2 b2 other
        if {$other_layer ne $name || $other eq $net} continue
        set spacing [spacing $name $net $other]
        set dx [expr {max($a1 - $x2, $x1 - $a2)}]
        set dy [expr {max($b1 - $y2, $y1 - $b2)}]
        if {$dx < $spacing - 1e-6 && $dy < $spacing - 1e-6} {return 0}
    }
    return 1
}

# Area of a union of rectangles.
proc ::gusset::route::union_area {rects} {
    set area 0.0
    foreach rect [::gusset::union_rects $rects] {
        lassign $rect x1 y1 x2 y2
        set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
    }
    return $area
}

# Area of a rectangle that a set of others covers.
proc ::gusset::route::covered_area {rect others} {
    lassign $rect x1 y1 x2 y2
    set inside {}
    foreach other $others {
        lassign $other a1 b1 a2 b2
        set c1 [expr {max($a1, $x1)}]
        set d1 [expr {max($b1, $y1)}]
        set c2 [expr {min($a2, $x2)}]
        set d2 [expr {min($b2, $y2)}]
        if {$c2 > $c1 + 1e-9 && $d2 > $d1 + 1e-9} {lappend inside [list $c1 $d1 $c2 $d2]}
    }
    return [expr {[llength $inside] ? [union_area $inside] : 0.0}]
}

# Connected pieces of one net on one layer, as lists of rectangles.
proc ::gusset::route::pieces {name net} {
    variable shapes
    set rects {}
    foreach shape $shapes {
        lassign $shape other_layer x1 y1 x2 y2 owner kind
        if {$other_layer eq $name && $owner eq $net && $kind ne "keepout"} {lappend rects [list $x1 $y1 $x2 $y2]}
    }
    set groups {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set joined [list $rect]
        set rest {}
        foreach group $groups {
            set touch 0
            foreach other $group {
                lassign $other a1 b1 a2 b2
                if {$a1 <= $x2 + 1e-6 && $x1 <= $a2 + 1e-6 && $b1 <= $y2 + 1e-6 && $y1 <= $b2 + 1e-6} {
                    set touch 1
                    break
                }
            }
            if {$touch} {lappend joined {*}$group} else {lappend rest $group}
        }
        set groups [concat $rest [list $joined]]
    }
    return $groups
}

# Grow every piece under the minimum area along a free side.
proc ::gusset::route::fix_area {name min_area nets} {
    variable layer
    set grid [::gusset::rule grid]
    foreach net $nets {
        foreach piece [pieces $name $net] {
          for {set round 0} {$round < 4} {incr round} {
            set area [union_area $piece]
            if {$area >= $min_area - 1e-9} break
            set grown 0
            foreach rect [lsort -real -decreasing -index 2 [lmap r $piece {list {*}$r [expr {[lindex $r 2] - [lindex $r 0]}]}]] {
                lassign $rect x1 y1 x2 y2
                set need [expr {1.5 * ($min_area - $area) + 0.01}]
                set wire [lindex $layer($name) 0]
                set xm [expr {($x1 + $x2) / 2.0}]
                set ym [expr {($y1 + $y2) / 2.0}]
                set candidates {}
                foreach span [list [expr {max($x2 - $x1, $wire)}] $wire] {
                    set reach [expr {max($wire, ceil($need / $span / $grid - 1e-6) * $grid)}]
                    set a [expr {round(($xm - $span / 2.0) / $grid) * $grid}]
                    set b [expr {$a + $span}]
                    lappend candidates [list $a [expr {$y1 - $reach}] $b $y1] [list $a $y2 $b [expr {$y2 + $reach}]]
                }
                foreach span [list [expr {max($y2 - $y1, $wire)}] $wire] {
                    set reach [expr {max($wire, ceil($need / $span / $grid - 1e-6) * $grid)}]
                    set a [expr {round(($ym - $span / 2.0) / $grid) * $grid}]
                    set b [expr {$a + $span}]
                    lappend candidates [list [expr {$x1 - $reach}] $a $x1 $b] [list $x2 $a [expr {$x2 + $reach}] $b]
                }
                foreach candidate $candidates {
                    if {[union_area [concat $piece [list $candidate]]] < $area + ($min_area - $area) / 2.0} continue
                    if {[clear $name {*}$candidate $net] && [notch_free $name {*}$candidate $net]} {
                        add $name {*}$candidate $net fill
                        lappend piece $candidate
                        set grown 1
                        break
                    }
                }
                if {$grown} break
            }
            if {!$grown} {
                error "gusset synth: a $name piece of net $net at [lrange [lindex $piece 0] 0 1] has area [format %.4f $area] um2 under the minimum $min_area and cannot grow"
            }
          }
          if {[union_area $piece] < $min_area - 1e-9} {
              error "gusset synth: a $name piece of net $net at [lrange [lindex $piece 0] 0 1] stays under the minimum area $min_area"
          }
        }
    }
}

# Take the routed wiring of some nets out, keeping fixed shapes, pins and
# reserved spots, and mark the grid again from what is left.
proc ::gusset::route::remove_nets {nets} {
    variable shapes
    variable block
    set keep {}
    foreach shape $shapes {
        lassign $shape name x1 y1 x2 y2 net kind
        if {$net in $nets && $kind ni {fixed pin keepout}} continue
        lappend keep $shape
    }
    set shapes {}
    array unset block
    foreach shape $keep {
        add {*}$shape
    }
}

# Save and restore the routing state, for another try in a new order.
proc ::gusset::route::snapshot {} {
    variable shapes
    variable block
    return [list $shapes [array get block]]
}

proc ::gusset::route::restore {state} {
    variable shapes
    variable block
    lassign $state saved_shapes saved_block
    set shapes $saved_shapes
    array unset block
    array set block $saved_block
}

# Close every gap under the spacing between two shapes of one net, since
# the deck measures spacing regardless of nets.
proc ::gusset::route::fill_notches {name nets} {
    variable shapes
    variable layer
    set spacing [lindex $layer($name) 1]
    set width [lindex $layer($name) 0]
    for {set round 0} {$round < 3} {incr round} {
        set added 0
        foreach net $nets {
            set rects {}
            foreach shape $shapes {
                lassign $shape other x1 y1 x2 y2 owner kind
                if {$other eq $name && $owner eq $net && $kind ne "keepout"} {lappend rects [list $x1 $y1 $x2 $y2]}
            }
            set strips $rects
            set rects [lsort -unique $rects]
            set count [llength $rects]
            for {set i 0} {$i < $count} {incr i} {
                lassign [lindex $rects $i] ax1 ay1 ax2 ay2
                for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                    lassign [lindex $rects $j] bx1 by1 bx2 by2
                    set gap_x [expr {max($ax1, $bx1) - min($ax2, $bx2)}]
                    set gap_y [expr {max($ay1, $by1) - min($ay2, $by2)}]
                    if {$gap_x >= $spacing - 1e-6 || $gap_y >= $spacing - 1e-6} continue
                    if {$gap_x <= 1e-6 && $gap_y <= 1e-6} {
                        # touching along an edge is fine, at a corner it is not
                        if {$gap_x < -1e-6 || $gap_y < -1e-6} continue
                    }
                    set candidates {}
                    if {$gap_x <= 1e-6 && $gap_y > 1e-6} {
                        set full [list [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}] [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}]]
                    } elseif {$gap_y <= 1e-6 && $gap_x > 1e-6} {
                        set full [list [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}]]
                    } else {
                        set grow_x [expr {max(0.0, ($width - max($gap_x, 0.0)) / 2.0)}]
                        set grow_y [expr {max(0.0, ($width - max($gap_y, 0.0)) / 2.0)}]
                        set full [list [expr {min($ax2, $bx2) - $grow_x}] [expr {min($ay2, $by2) - $grow_y}] \
                            [expr {max($ax1, $bx1) + $grow_x}] [expr {max($ay1, $by1) + $grow_y}]]
                    }

                    # skip a gap that other pieces of the net already fill
                    set raw [list [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
                    if {$gap_x <= 1e-6} {lset raw 0 [expr {max($ax1, $bx1)}]; lset raw 2 [expr {min($ax2, $bx2)}]}
                    if {$gap_y <= 1e-6} {lset raw 1 [expr {max($ay1, $by1)}]; lset raw 3 [expr {min($ay2, $by2)}]}
                    lassign $raw fx1 fy1 fx2 fy2
                    if {[covered_area $raw $strips] >= ($fx2 - $fx1) * ($fy2 - $fy1) - 1e-6} continue
                    lassign $full fx1 fy1 fx2 fy2

                    if {$gap_x <= 1e-6 && $gap_y > 1e-6 && $fx2 - $fx1 < $width - 1e-6} {
                        set middle [expr {($fx1 + $fx2) / 2.0}]
                        lappend candidates [list [expr {$middle - $width / 2.0}] $fy1 [expr {$middle + $width / 2.0}] $fy2]
                    } elseif {$gap_y <= 1e-6 && $gap_x > 1e-6 && $fy2 - $fy1 < $width - 1e-6} {
                        set middle [expr {($fy1 + $fy2) / 2.0}]
                        lappend candidates [list $fx1 [expr {$middle - $width / 2.0}] $fx2 [expr {$middle + $width / 2.0}]]
                    }
                    lappend candidates $full
                    if {$gap_x <= 1e-6 && $gap_y > 1e-6} {
                        set middle [expr {($fx1 + $fx2) / 2.0}]
                        lappend candidates [list [expr {$middle - $width / 2.0}] $fy1 [expr {$middle + $width / 2.0}] $fy2]
                        lappend candidates [list $ax1 $fy1 $ax2 $fy2] [list $bx1 $fy1 $bx2 $fy2]
                    } elseif {$gap_y <= 1e-6 && $gap_x > 1e-6} {
                        set middle [expr {($fy1 + $fy2) / 2.0}]
                        lappend candidates [list $fx1 [expr {$middle - $width / 2.0}] $fx2 [expr {$middle + $width / 2.0}]]
                        lappend candidates [list $fx1 $ay1 $fx2 $ay2] [list $fx1 $by1 $fx2 $by2]
                    } else {
                        # stretch one shape past the other's edge; a later round closes what is left
                        foreach {p1 q1 p2 q2 r1 s1 r2 s2} [list $ax1 $ay1 $ax2 $ay2 $bx1 $by1 $bx2 $by2 \
                                $bx1 $by1 $bx2 $by2 $ax1 $ay1 $ax2 $ay2] {
                            if {$r1 >= $p2} {
                                lappend candidates [list $p2 $q1 [expr {$r1 + $width}] $q2]
                            } else {
                                lappend candidates [list [expr {$r2 - $width}] $q1 $p1 $q2]
                            }
                            if {$s1 >= $q2} {
                                lappend candidates [list $p1 $q2 $p2 [expr {$s1 + $width}]]
                            } else {
                                lappend candidates [list $p1 [expr {$s2 - $width}] $p2 $q1]
                            }
                        }
                    }
                    set grid [::gusset::rule grid]
                    set placed 0
                    foreach bridge $candidates {
                        lassign $bridge x1 y1 x2 y2
                        set x1 [expr {floor($x1 / $grid + 1e-6) * $grid}]
                        set y1 [expr {floor($y1 / $grid + 1e-6) * $grid}]
                        set x2 [expr {ceil($x2 / $grid - 1e-6) * $grid}]
                        set y2 [expr {ceil($y2 / $grid - 1e-6) * $grid}]
                        if {$x2 - $x1 < 1e-6 || $y2 - $y1 < 1e-6} continue
                        # a bridge as narrow as its gap is fine; across the gap it needs the wire width
                        if {$gap_x <= 1e-6 && $x2 - $x1 < $width - 1e-6} continue
                        if {$gap_y <= 1e-6 && $y2 - $y1 < $width - 1e-6} continue
                        if {[clear $name $x1 $y1 $x2 $y2 $net]} {
                            set placed 1
                            break
                        }
                    }
                    if {!$placed} {
                        error "gusset synth: a $name gap of net $net between [format {%.3f %.3f %.3f %.3f} $ax1 $ay1 $ax2 $ay2] and [format {%.3f %.3f %.3f %.3f} $bx1 $by1 $bx2 $by2] is under the spacing and cannot be filled"
                    }
                    add $name $x1 $y1 $x2 $y2 $net fill
                    incr added
                }
            }
        }
        if {!$added} return
    }
}
