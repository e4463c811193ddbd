# finger, length and crossing tests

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
set cases tests/cases/fingers

proc widths_of {devices name} {
    set found {}
    foreach device $devices {
        if {[dict get $device parent] eq $name} {lappend found [format %.3f [dict get $device w]]}
    }
    return $found
}

proc device {name type drain gate source width {length 0.13}} {
    return [dict create name $name type $type d $drain g $gate s $source \
        b [expr {$type eq "n" ? "VSUB" : "VNW"}] w $width l $length nf 1 m 1 where test]
}

# finger widths

test fingers-1.1 {a 2.9 um PMOS in a 1.44 um band is three fingers on the 10 nm step, two a step wider} {
    ::gusset::finger_widths 2.9 1 1.44 0.01
} {0.96 0.97 0.97}

test fingers-1.2 {a device exactly as wide as its band stays one finger} {
    ::gusset::finger_widths 1.44 1 1.44 0.01
} {1.44}

test fingers-1.3 {one step past the band makes two fingers} {
    ::gusset::finger_widths 1.45 1 1.44 0.01
} {0.72 0.73}

test fingers-1.4 {ng fingers of equal width where they fit} {
    ::gusset::finger_widths 1.0 2 0.96 0.01
} {0.5 0.5}

test fingers-1.5 {ng fingers wider than the band fold further} {
    ::gusset::finger_widths 2.0 2 0.96 0.01
} {0.66 0.67 0.67}

# finger devices of a netlist

set devices [::gusset::finger_devices [::gusset::netlist_read $cases/fingers.spice] $template]

test fingers-2.1 {ng=2 gives two fingers that add up to w} {
    widths_of $devices MN1
} {0.500 0.500}

test fingers-2.2 {m=3 gives three copies of w} {
    widths_of $devices MN2
} {0.500 0.500 0.500}

test fingers-2.3 {every device's fingers add up exactly to w times m} {
    set sums {}
    foreach {name total} {MN1 1.0 MN2 1.5 MP1 2.9 MP2 1.44 MP3 1.45} {
        set sum 0.0
        foreach width [widths_of $devices $name] {set sum [expr {$sum + $width}]}
        lappend sums [expr {abs($sum - $total) < 1e-9}]
    }
    set sums
} {1 1 1 1 1}

test fingers-2.4 {fingers get names of their own and keep their nets} {
    lmap device $devices {
        if {[dict get $device parent] ne "MN1"} continue
        list [dict get $device name] [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device nf]
    }
} {{MN1_1 Y A VSS 1} {MN1_2 Y A VSS 1}}

test fingers-2.5 {a one-finger device keeps its name} {
    lmap device $devices {
        if {[dict get $device parent] ne "MP2"} continue
        dict get $device name
    }
} {MP2}

test fingers-2.6 {fingers too narrow for their contacts fail, naming the line} -body {
    ::gusset::finger_devices [::gusset::netlist_read $cases/narrow.spice] $template
} -returnCodes error -match glob -result "*narrow.spice:3: device MN1 has w=0.5 um in 2 fingers of 0.250 um*Cnt_a + 2 Cnt_c*"

test fingers-2.7 {a length off the generator's 10 nm step fails, naming the line and value} -body {
    ::gusset::finger_devices [::gusset::netlist_read $cases/off_grid.spice] $template
} -returnCodes error -result "tests/cases/fingers/off_grid.spice:3: device MN1 has l=0.135 um, off the 10 nm step in which the kit's device generator draws"

test fingers-2.8 {unequal fingers of one device chain with one break between the widths} {
    set members [lmap device $devices {
        if {[dict get $device parent] ne "MP1"} continue
        set device
    }]
    set order [lindex [::gusset::chain_orders $members 8] 0]
    llength [lsearch -all -exact [lmap item $order {llength $item}] 0]
} 1

test fingers-2.9 {a finger name that another device has fails, naming both lines} -body {
    ::gusset::finger_devices [::gusset::netlist_read $cases/names.spice] $template
} -returnCodes error -result "tests/cases/fingers/names.spice:3: finger 2 of device MN1 would be named MN1_2, the name of the device at tests/cases/fingers/names.spice:4"

test fingers-2.10 {33 fingers of one device fail, naming the line} -body {
    ::gusset::finger_devices [::gusset::netlist_read $cases/many.spice] $template
} -returnCodes error -result "tests/cases/fingers/many.spice:3: device MN1 needs 33 fingers (m=33, 1 for each copy), more than the 32 that one cell draws"

test fingers-2.12 {32 fingers of one device are drawn} {
    set device [device MN n Y A VSS 0.5]
    dict set device m 32
    llength [::gusset::finger_devices [dict create devices [list $device]] $template]
} 32

test fingers-2.13 {a width off the generator's step fails, and one on it passes} -body {
    set good [device MN n Y A VSS 0.67]
    set bad [device MM n Y A VSS 0.665]
    ::gusset::finger_devices [dict create devices [list $good]] $template
    ::gusset::finger_devices [dict create devices [list $good $bad]] $template
} -returnCodes error -result "test: device MM has w=0.665 um, off the 10 nm step in which the kit's device generator draws"

test fingers-2.11 {nf and ng that disagree fail, naming the line} -body {
    ::gusset::netlist_read $cases/both.spice
} -returnCodes error -result "tests/cases/fingers/both.spice:3: device MN1 has nf=2 and ng=4; give one finger count"

# gate lengths

test fingers-3.1 {a longer gate sits its own contact distance from its contacts} {
    set long [device MN n Y A N1 0.5 0.2]
    set next [device MM n N1 B VSS 0.5 0.2]
    set rows [dict create \
        n [list [list contact 0 Y 0.5] [list gate 1 $long] [list contact 2 N1 0.5] [list gate 3 $next] [list contact 4 VSS 0.5]] \
        p {}]
    lassign [::gusset::column_offsets $rows $step] offsets span
    lmap offset [dict get $offsets n] {format %.3f $offset}
} {0.000 0.290 0.580 0.870 1.160}

test fingers-3.2 {hand calculation: contact to gate is Cnt_a/2 + Cnt_f + l/2} {
    format %.4f [::gusset::contact_gate 0.15]
} 0.2650

test fingers-3.3 {a row that breaks moves up to the row whose gates are longer} {
    set long [device MN n Y A N1 0.5 0.2]
    set short [device MP p Y A VDD 0.5]
    set rows [dict create \
        n [list [list contact 0 Y 0.5] [list gate 1 $long] [list contact 2 N1 0.5] [list contact 4 N1 0.5] [list gate 5 $long] [list contact 6 Y 0.5]] \
        p [list [list contact 0 Y 0.5] [list gate 1 $short] [list contact 2 VDD 0.5] [list contact 4 VDD 0.5] [list gate 5 $short] [list contact 6 Y 0.5]]]
    lassign [::gusset::column_offsets $rows $step] offsets span
    list [lmap offset [dict get $offsets n] {format %.3f $offset}] [lmap offset [dict get $offsets p] {format %.3f $offset}]
} {{0.000 0.290 0.580 1.090 1.380 1.670} {0.000 0.255 0.510 1.090 1.345 1.600}}

test fingers-3.4 {gates 0.035 um apart in a 0.13 um and a 0.2 um row share one contact, each poly at its own x} {
    set long [device MN n Y A VSS 0.5 0.2]
    set short [device MP p Y A VDD 0.5]
    set rows [dict create \
        n [list [list contact 0 Y 0.5] [list gate 1 $long] [list contact 2 VSS 0.5]] \
        p [list [list contact 0 Y 0.5] [list gate 1 $short] [list contact 2 VDD 0.5]]]
    lassign [::gusset::column_offsets $rows $step] offsets span
    set plan [::gusset::synth_geometry [dict create notes [dict create clock ""]] $template $rows $offsets {} 2.4 0.5]
    list [llength [dict get $plan gate_contacts]] [lsort [lmap poly [dict get $plan polys] {format "%.3f %.3f" [lindex $poly 0] [lindex $poly 3]}]]
} {1 {{0.755 0.130} {0.790 0.200}}}

test fingers-3.5 {gates further apart than one contact holds get a contact each} {
    set long [device MN n Y A VSS 0.3 0.6]
    set short [device MP p Y A VDD 0.3]
    set rows [dict create \
        n [list [list contact 0 Y 0.3] [list gate 1 $long] [list contact 2 VSS 0.3]] \
        p [list [list contact 0 Y 0.3] [list gate 1 $short] [list contact 2 VDD 0.3]]]
    lassign [::gusset::column_offsets $rows $step] offsets span
    set plan [::gusset::synth_geometry [dict create notes [dict create clock ""]] $template $rows $offsets {} 2.4 0.5]
    llength [dict get $plan gate_contacts]
} 2

# hand calculation: 0.30 um pads 0.48 um apart leave Gat_b 0.18 um
test fingers-3.6 {gate pads of two nets 0.48 um apart keep Gat_b} {
    ::gusset::poly_clearance {{1.0 2.2 A n} {1.48 2.3 B p}} {} 0.15
} {}

test fingers-3.7 {gate pads of two nets 0.475 um apart are refused, naming both} -body {
    ::gusset::poly_clearance {{1.0 2.2 A n} {1.475 2.3 B p}} {} 0.15
} -returnCodes error -result "gusset synth: gate poly of A at x 1.000 and of B at x 1.475 are 0.175 um apart, under Gat_b 0.180 um"

test fingers-3.8 {the same with the two pads in the other order} -body {
    ::gusset::poly_clearance {{1.475 2.3 B p} {1.0 2.2 A n}} {} 0.15
} -returnCodes error -result "gusset synth: gate poly of B at x 1.475 and of A at x 1.000 are 0.175 um apart, under Gat_b 0.180 um"

test fingers-3.9 {a poly line beside another net's pad counts too} -body {
    ::gusset::poly_clearance {{1.0 2.2 A n}} {{1.3 2.5 3.0 0.13 B}} 0.15
} -returnCodes error -match glob -result "*gate poly of A at x 1.000 and of B at x 1.300 are 0.150 um apart*"

# columns whose rows carry different gates

set crossing [::gusset::gate_stack $template]

# hand calculation: the gap between the bands is 2.685 - 2.065 = 0.62 um; two
# contacts need Cnt_e + Cnt_a/2 = 0.22 um of reach each and 0.48 um between
# them, 0.92 um, so the devices must leave 0.30 um of their bands free
test fingers-4.1 {two stacked gate contacts fit where the devices leave 0.30 um of their bands} {
    list [::gusset::stack_fits 0.84 1.26 $crossing] [::gusset::stack_fits 0.84 1.265 $crossing] \
        [::gusset::stack_fits 0.845 1.26 $crossing]
} {1 0 0}

set clocked [list [device MN1 n N1 XB VSS 0.9] [device MN2 n X CLKB N1 0.9] \
    [device MP1 p P1 XB VDD 1.3] [device MP2 p X CLK P1 1.3]]

set clocked_n [list [list [lindex $clocked 0] VSS N1] [list [lindex $clocked 1] N1 X]]
set clocked_p [list [list [lindex $clocked 2] VDD P1] [list [lindex $clocked 3] P1 X]]

test fingers-4.2 {a clocked inverter's stack crosses in its clock column} {
    lmap found [::gusset::crossings $clocked_n $clocked_p $crossing] {lindex $found 0}
} 3

test fingers-4.3 {a break before the crossing gate of either row leaves no crossing} {
    lmap type {n p} {
        lassign [::gusset::separate_crossings $clocked_n $clocked_p $crossing $type] split_n split_p
        list [llength [::gusset::crossings $split_n $split_p $crossing]] \
            [llength [lsearch -all -exact [lmap item [expr {$type eq "n" ? $split_n : $split_p}] {llength $item}] 0]]
    }
} {{0 1} {0 1}}

test fingers-4.4 {without the template's figures nothing counts as crossing} {
    llength [::gusset::crossings $clocked_n $clocked_p {}]
} 0

test fingers-4.5 {the best placement of a clocked inverter has no crossing column} {
    set rows [::gusset::place_columns [::gusset::stages_of $clocked] {} $crossing]
    set gates [dict create]
    set crossed 0
    foreach type {n p} {
        foreach slot [dict get $rows $type] {
            if {[lindex $slot 0] eq "gate"} {dict lappend gates [lindex $slot 1] [dict get [lindex $slot 2] g]}
        }
    }
    dict for {column nets} $gates {
        if {[llength [lsort -unique $nets]] > 1} {incr crossed}
    }
    set crossed
} 0

test fingers-4.6 {placements are distinct, best first, and the same on every run} {
    set stages [::gusset::stages_of $clocked]
    set first [::gusset::column_placements $stages {} $crossing 3]
    set again [::gusset::column_placements $stages {} $crossing 3]
    list [llength $first] [llength [lsort -unique $first]] [expr {$first eq $again}] \
        [expr {[lindex $first 0] eq [::gusset::place_columns $stages {} $crossing]}]
} {3 3 1 1}

test fingers-4.7 {placements that only swap fingers of one device count once} {
    set netlist [::gusset::netlist_read tests/cases/synth/gs_case_buf_x2.spice]
    set stages [::gusset::stages_of [::gusset::finger_devices $netlist $template]]
    set found [::gusset::column_placements $stages {} $crossing 3]
    set keys [lmap rows $found {::gusset::rows_key $rows}]
    list [expr {[llength $found] > 0}] [expr {[llength [lsort -unique $keys]] == [llength $keys]}]
} {1 1}

# gate contacts of a crossing column

set crossed_rows [dict create \
    n [list [list contact 0 N1 0.9] [list gate 1 [lindex $clocked 1]] [list contact 2 X 0.9]] \
    p [list [list contact 0 P1 1.3] [list gate 1 [lindex $clocked 3]] [list contact 2 X 1.3]]]
lassign [::gusset::column_offsets $crossed_rows $step] crossed_offsets

# hand calculation: contacts at 1.105 + 0.9 + 0.22 = 2.225 and 4.125 - 1.3 - 0.22 = 2.605 um
test fingers-5.1 {in a cell with a clock, a crossing column that the gap cannot hold aborts naming it} -body {
    ::gusset::synth_geometry [dict create notes [dict create clock CLK]] $template $crossed_rows $crossed_offsets {} 2.4 0.5
} -returnCodes error -result "gusset synth: gate column at x 0.755 carries CLK and CLKB, and its two gate contacts need 0.480 um between them where 0.380 um is left in the 0.620 um gap"

# hand calculation: nmos_bottom 1.105 - Gat_d 0.07 - half the 0.30 um poly pad = 0.885 um
test fingers-5.2 {in a cell without a clock, the NMOS contact of such a column goes into the clock band} {
    set plan [::gusset::synth_geometry [dict create notes [dict create clock ""]] $template $crossed_rows $crossed_offsets {} 2.4 0.5]
    lsort [lmap pad [dict get $plan gate_contacts] {format "%s %.3f %s" [lindex $pad 3] [lindex $pad 1] [lindex $pad 2]}]
} {{n 0.885 CLKB} {p 2.605 CLK}}

set rail_rows [dict create \
    n [list [list contact 0 VSS 0.9] [list gate 1 [lindex $clocked 1]] [list contact 2 X 0.9]] \
    p [list [list contact 0 P1 1.3] [list gate 1 [lindex $clocked 3]] [list contact 2 X 1.3]]]

test fingers-5.3 {the clock band is refused beside a VSS contact, whose Metal1 it would cut off from the rail} -body {
    ::gusset::synth_geometry [dict create notes [dict create clock ""]] $template $rail_rows $crossed_offsets {} 2.4 0.5
} -returnCodes error -match glob -result "*gate column at x 0.755 carries CLK and CLKB*and the clock band has no room"

# hand calculation: Cnt_a/2 + M1_c1 + M1_b + M1_a/2 = 0.08 + 0.05 + 0.18 + 0.08 = 0.39 um
test fingers-5.4 {a VSS contact 0.39 um away leaves the band free, and one 0.385 um away does not} {
    list [::gusset::rail_beside {{n 0 1.0 1.2 2.0 VSS}} 1.39] [::gusset::rail_beside {{n 0 1.0 1.2 2.0 VSS}} 1.385] \
        [::gusset::rail_beside {{p 0 1.0 3.0 4.0 VSS}} 1.0]
} {0 1 0}

cleanupTests
