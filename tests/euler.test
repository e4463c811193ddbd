# stage and diffusion chain tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require gusset
gusset rules load [file join $env(PDK_ROOT) ihp-sg13g2]

# helpers

proc device {name type drain gate source width} {
    return [dict create name $name type $type d $drain g $gate s $source \
        b [expr {$type eq "n" ? "VSUB" : "VNW"}] w $width l 0.13 nf 1 m 1 where test]
}

# device names of one order, with | for a break
proc order_names {order} {
    return [lmap step $order {
        if {![llength $step]} {string cat |} else {dict get [lindex $step 0] name}
    }]
}

proc breaks {order} {
    return [llength [lsearch -all -exact [order_names $order] |]]
}

# slots of ROWS that are off their column parity
proc misplaced {rows} {
    set wrong {}
    foreach type {n p} {
        foreach slot [dict get $rows $type] {
            lassign $slot kind column
            set odd [expr {$column % 2}]
            if {($kind eq "contact" && $odd) || ($kind eq "gate" && !$odd)} {
                lappend wrong "$type $kind $column"
            }
        }
    }
    return $wrong
}

set register [::gusset::netlist_read cells/gs_dfftspc_r_x1.spice]
set xor [::gusset::netlist_read cells/gs_xor2_x1.spice]

# stages

test euler-1.1 {the register splits into four stages} {
    llength [::gusset::stages_of [dict get $register devices]]
} 4

test euler-1.2 {register stage members in netlist order} {
    lmap stage [::gusset::stages_of [dict get $register devices]] {
        lmap member $stage {dict get $member name}
    }
} {{MP1 MP2 MN1} {MP3 MN2 MN3} {MP4 MN4 MN5} {MP5 MN6}}

test euler-1.3 {the XOR splits into the NOR and the AOI21} {
    lmap stage [::gusset::stages_of [dict get $xor devices]] {
        lmap member $stage {dict get $member name}
    }
} {{MP1 MP2 MN1 MN2} {MP3 MP4 MP5 MN3 MN4 MN5}}

# chain orders

set series_a [device MA n Y A M 0.7]
set series_b [device MB n M B VSS 0.7]

test euler-2.1 {two series NMOS of equal width chain with no break} {
    set orders [::gusset::chain_orders [list $series_a $series_b] 8]
    list [expr {[llength $orders] > 0}] [lsort -unique [lmap order $orders {breaks $order}]] \
        [lsort -unique [lmap order $orders {llength $order}]]
} {1 0 2}

test euler-2.2 {the chained pair shares the middle net M} {
    set order [lindex [::gusset::chain_orders [list $series_a $series_b] 8] 0]
    lassign $order first second
    list [lindex $first 2] [lindex $second 1]
} {M M}

test euler-2.3 {two NMOS of different widths sharing a net need one break} {
    set narrow [device MB n M B VSS 0.5]
    set orders [::gusset::chain_orders [list $series_a $narrow] 8]
    list [expr {[llength $orders] > 0}] [lsort -unique [lmap order $orders {breaks $order}]]
} {1 1}

test euler-2.4 {no devices give one empty order} {
    ::gusset::chain_orders {} 8
} {{}}

test euler-2.5 {two parallel NMOS of equal width chain with no break} {
    set orders [::gusset::chain_orders [list [device MA n Y A VSS 0.7] [device MB n Y B VSS 0.7]] 8]
    lsort -unique [lmap order $orders {breaks $order}]
} 0

# column placement

test euler-3.1 {register rows: contacts on even and gates on odd columns} {
    set rows [::gusset::place_columns [::gusset::stages_of [dict get $register devices]] \
        [dict get $register notes dynamic]]
    list [lsort [dict keys $rows]] [misplaced $rows]
} {{n p} {}}

test euler-3.2 {register rows: every device placed once} {
    set rows [::gusset::place_columns [::gusset::stages_of [dict get $register devices]] \
        [dict get $register notes dynamic]]
    set placed {}
    foreach type {n p} {
        foreach slot [dict get $rows $type] {
            if {[lindex $slot 0] eq "gate"} {lappend placed [dict get [lindex $slot 2] name]}
        }
    }
    lsort $placed
} {MN1 MN2 MN3 MN4 MN5 MN6 MP1 MP2 MP3 MP4 MP5}

test euler-3.3 {XOR rows: contacts on even and gates on odd columns} {
    misplaced [::gusset::place_columns [::gusset::stages_of [dict get $xor devices]]]
} {}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
