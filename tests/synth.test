# column layout tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require gusset
gusset rules load [file join $env(PDK_ROOT) ihp-sg13g2]
set template [::gusset::template_read template/slice.tcl]
set step [dict get $template column]
set site [dict get $template site]

# helpers

proc rounded {values} {
    return [lmap value $values {format %.3f $value}]
}

# rows, offsets and span of a cell netlist
proc columns_of {path} {
    global step
    set netlist [::gusset::netlist_read $path]
    set rows [::gusset::place_columns [::gusset::stages_of [dict get $netlist devices]] \
        [dict get $netlist notes dynamic]]
    lassign [::gusset::column_offsets $rows $step] offsets span
    return [list $netlist $rows $offsets $span]
}

# distance of each port's nearest column to the pin grid, for one layout
proc port_distances {netlist rows offsets x_left} {
    global site
    set ports [lsearch -all -inline -not -regexp [dict get $netlist ports] {^(VDD|VSS|VNW|VSUB)$}]
    set best [dict create]
    foreach type {n p} {
        foreach slot [dict get $rows $type] offset [dict get $offsets $type] {
            lassign $slot kind - item
            set net [expr {$kind eq "contact" ? $item : [dict get $item g]}]
            if {$net ni $ports} continue
            set x [expr {$x_left + $offset}]
            set distance [expr {abs($x - $site * round($x / $site))}]
            if {![dict exists $best $net] || $distance < [dict get $best $net]} {
                dict set best $net $distance
            }
        }
    }
    return [lmap port $ports {format %.3f [dict get $best $port]}]
}

# column offsets

test synth-1.1 {a chain steps one column at a time and a break adds exactly Act_b of Activ} {
    set device [dict create g A w 0.5 l 0.13]
    set rows [dict create \
        n [list [list contact 0 Y 0.5] [list gate 1 $device] [list contact 2 VSS 0.5] \
            [list contact 4 VSS 0.5] [list gate 5 $device] [list contact 6 Y 0.5]] \
        p {}]
    lassign [::gusset::column_offsets $rows $step] offsets span
    set pitch [expr {[::gusset::rule Cnt_a] + 2 * [::gusset::rule Cnt_c] + [::gusset::rule Act_b]}]
    list [rounded [dict get $offsets n]] [format %.3f $span] [format %.3f $pitch]
} {{0.000 0.255 0.510 1.020 1.275 1.530} 1.530 0.510}

# first column position

test synth-2.1 {a plain layout is centred} {
    ::gusset::layout_left 0.0 1 3.0 4.32 0.46 0.48
} 0.66

test synth-2.2 {a plain layout that fits exactly between the margins is kept} {
    format %.3f [::gusset::layout_left 0.0 1 3.40 4.32 0.46 0.48]
} 0.460

test synth-2.3 {a plain layout one grid step too wide does not fit} {
    ::gusset::layout_left 0.0 1 3.41 4.32 0.46 0.48
} {}

test synth-2.4 {an aligned layout keeps its phase and starts past the margin} {
    format %.3f [::gusset::layout_left 0.10 0 3.0 4.32 0.46 0.48]
} 0.580

test synth-2.5 {an aligned layout moves by whole sites toward the centre} {
    format %.3f [::gusset::layout_left 0.10 0 1.0 4.32 0.46 0.48]
} 1.540

test synth-2.6 {an aligned layout that does not fit is refused, never moved under the margin} {
    ::gusset::layout_left 0.10 0 3.30 4.32 0.46 0.48
} {}

test synth-2.7 {an aligned layout that fits exactly on the right is kept} {
    format %.3f [::gusset::layout_left 0.10 0 3.28 4.32 0.46 0.48]
} 0.580

# layouts of the multiplexer

lassign [columns_of cells/gs_mux2_x1.spice] mux mux_rows mux_offsets mux_span
set margin [expr {[::gusset::rule Cnt_a] / 2.0 + [::gusset::rule Cnt_c] + [::gusset::rule NW_c]}]
set layouts [::gusset::column_layouts $mux $template $mux_rows $mux_offsets $mux_span $margin $site]
set pad_x [dict get $template pad_width]
set reach [expr {2 * $step - [::gusset::rule Cnt_a] / 2.0 - [::gusset::rule M1_c1] - [::gusset::rule M1_b] - $pad_x / 2.0}]

test synth-3.1 {the first layout is the plain one} {
    lassign [lindex $layouts 0] phase offsets span
    list $phase [expr {$offsets eq $mux_offsets}] [format %.3f $span] [format %.3f $mux_span]
} [list 0.0 1 [format %.3f $mux_span] [format %.3f $mux_span]]

test synth-3.2 {the best aligned layout brings every port of the multiplexer within reach of the pin grid} {
    lassign [lindex $layouts 1] phase offsets span
    set width [expr {$site * ceil((2 * $margin + $span) / $site - 1e-6)}]
    set x_left [::gusset::layout_left $phase 0 $span $width $margin $site]
    set far {}
    foreach distance [port_distances $mux $mux_rows $offsets $x_left] {
        if {$distance > $reach + 1e-9} {lappend far $distance}
    }
    set far
} {}

test synth-3.3 {aligned layouts only ever add space at breaks} {
    set shrunk 0
    foreach layout [lrange $layouts 1 end] {
        lassign $layout phase offsets
        foreach type {n p} {
            foreach old [dict get $mux_offsets $type] new [dict get $offsets $type] {
                if {$new < $old - 1e-9} {incr shrunk}
            }
        }
    }
    set shrunk
} 0

test synth-3.4 {no two aligned layouts lie within a quarter site of each other} {
    set close {}
    set aligned [lrange $layouts 1 end]
    foreach first $aligned {
        foreach second $aligned {
            if {$first eq $second} continue
            set apart [expr {abs([lindex $first 0] - [lindex $second 0]) >= $site / 4.0 - 1e-9}]
            foreach type {n p} {
                foreach a [dict get [lindex $first 1] $type] b [dict get [lindex $second 1] $type] {
                    if {abs($a - $b) >= $site / 4.0 - 1e-9} {set apart 1}
                }
            }
            if {!$apart} {lappend close [list [lindex $first 0] [lindex $second 0]]}
        }
    }
    set close
} {}

# rows that break at different columns, under a changed Act_b

# a copy of the kit's rule sources with Act_b set to VALUE
proc act_kit {value} {
    set stock [file join $::env(PDK_ROOT) ihp-sg13g2]
    set kit [file join build test synth_rules act_$value]
    file delete -force $kit
    foreach path {
        libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
        libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json
        libs.tech/magic/ihp-sg13g2-extract.tech
    } {
        file mkdir [file dirname [file join $kit $path]]
        file copy [file join $stock $path] [file join $kit $path]
    }
    set path [file join $kit libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regsub {("Act_b"\s*:\s*)0\.21\M} $text "\\1$value" text] != 1} {
        error "test setup: Act_b 0.21 not found once in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $kit
}

# x of each gate column in each row
proc gate_columns {rows offsets} {
    set found [dict create]
    foreach type {n p} {
        foreach slot [dict get $rows $type] offset [dict get $offsets $type] {
            if {[lindex $slot 0] eq "gate"} {dict lappend found [lindex $slot 1] [format %.3f $offset]}
        }
    }
    return $found
}

set skew_device [dict create g B w 0.5 l 0.13]
set skew_rows [dict create \
    n [list [list contact 0 Y 0.5] [list gate 1 $skew_device] [list contact 2 VSS 0.5] \
        [list contact 4 VSS 0.5] [list gate 5 $skew_device] [list contact 6 Y 0.5]] \
    p [list [list contact 0 Y 0.5] [list gate 1 $skew_device] [list contact 2 VDD 0.5] \
        [list gate 3 $skew_device] [list contact 4 N1 0.5] [list gate 5 $skew_device] [list contact 6 Y 0.5]]]

# A row that breaks moves up to the other row; where Act_b makes the break
# longer than two column steps, the rows' gates stay apart by the excess,
# 0.01 um for Act_b 0.22, and each poly is drawn at its own device under
# one gate contact.
foreach {value expected} {0.205 {1 {}} 0.22 {2 {1.285 1.275}}} {
    test synth-4.$value "with Act_b $value, the gates of a column in two rows share one gate contact" {
        gusset rules load [act_kit $value]
        lassign [::gusset::column_offsets $skew_rows $step] offsets
        set plan [::gusset::synth_geometry [dict create notes [dict create clock ""]] $template $skew_rows \
            $offsets {} 4.32 0.0]
        gusset rules load [file join $env(PDK_ROOT) ihp-sg13g2]
        set places [dict get [gate_columns $skew_rows $offsets] 5]
        set pads [lmap pad [dict get $plan gate_contacts] {format %.3f [lindex $pad 0]}]
        set polys [lmap poly [dict get $plan polys] {format %.3f [lindex $poly 0]}]
        list [llength [lsort -unique $places]] [expr {[llength [lsort -unique $places]] > 1 ? $places : ""}] \
            [expr {[llength $pads] == 3}] [expr {[lsort $polys] eq [lsort [concat {*}[dict values [gate_columns $skew_rows $offsets]]]]}]
    } [concat $expected 1 1]
}

set failed $::tcltest::numTests(Failed)
# access points

test synth-5.1 {an access escape runs the Metal2 minimum area's length from the via's centre} -body {
    # hand calculation: Mn_d / Mn_a = 0.144 / 0.20 = 0.72 um, longer than
    # one pin pitch and half a wire, 0.42 + 0.10 = 0.52 um
    format %.3f [::gusset::access_length [dict get $template pin_pitch]]
} -result 0.720

test synth-5.2 {the escape up and down from a via at (0.96, 2.10)} -body {
    set pad [list 0.29 0.20 0.29]
    lmap rects [::gusset::access_rects 0.96 2.10 $pad [dict get $template pin_pitch]] {
        lmap rect $rects {rounded $rect}
    }
} -result {{{0.815 2.000 1.105 2.200} {0.860 1.955 1.060 2.820}} {{0.815 2.000 1.105 2.200} {0.860 1.380 1.060 2.245}}}

test synth-5.3 {each drawn cell's report gives an access point for every signal pin} -body {
    set missing {}
    foreach path [lsort [glob cells/gs_*.spice]] {
        set cell [file rootname [file tail $path]]
        set netlist [::gusset::netlist_read $path]
        set channel [open build/reports/$cell.txt]
        set report [read $channel]
        close $channel
        foreach port [::gusset::signal_ports $netlist] {
            if {![regexp -line "^pin $port: access point at " $report]} {lappend missing "$cell $port"}
        }
    }
    set missing
} -result {}

cleanupTests
exit [expr {$failed > 0}]
