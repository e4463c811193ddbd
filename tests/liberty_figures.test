# Liberty figures against a second simulation and hand calculations

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require gusset

# Read both committed libraries and the levels of the last make lib
set libraries [dict create]
foreach corner {tt ss} {
    dict set libraries $corner [gusset::liberty_read [file join $root lib gusset_$corner.lib]]
}

proc levels {cell corner} {
    set path [file join $::root build lib $cell.txt]
    if {![file readable $path]} {error "$path is missing (make lib writes it)"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $corner} {return [lrange $line 2 3]}
    }
    error "$path has no $corner line"
}

proc cell {corner name} {
    set group [gusset::liberty_cell [dict get $::libraries $corner] $name]
    if {$group eq ""} {error "lib/gusset_$corner.lib has no cell $name"}
    return $group
}

proc pin_group {cell name} {
    foreach pin [gusset::liberty_groups $cell pin] {
        if {[lindex [dict get $pin name] 0] eq $name} {return $pin}
    }
    error "no pin $name"
}

proc leakage {cell when} {
    foreach group [gusset::liberty_groups $cell leakage_power] {
        if {[dict get $group attrs when] eq $when} {return [dict get $group attrs value]}
    }
    error "no leakage state $when"
}

proc vdd {corner} {
    return [dict get {tt 1.2 ss 1.08} $corner]
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {return ok}
    return "$value, not $expected within $tolerance"
}

# The ratioed levels, against the schematic bench (doc/cells/sizing.md, bench/schematic.tcl)
test liberty-figures-1.1 {n-latch lowest high level at tt and ss, as a share of VDD} -body {
    set out {}
    foreach {corner bench} {tt 0.923 ss 0.935} {
        lassign [levels gs_nlatch_nand2_x1 $corner] low high
        lappend out [within [expr {$high / [vdd $corner]}] $bench 0.01]
    }
    set out
} -result {ok ok}

test liberty-figures-1.2 {p-latch highest low level at tt and ss, as a share of VDD} -body {
    set out {}
    foreach {corner bench} {tt 0.059 ss 0.056} {
        lassign [levels gs_platch_nor2_x1 $corner] low high
        lappend out [within [expr {$low / [vdd $corner]}] $bench 0.01]
    }
    set out
} -result {ok ok}

# The ratioed state's static power, against the bench's static current times VDD
test liberty-figures-2.1 {n-latch static power with one input low and CLK high} -body {
    set out {}
    foreach {corner microamps} {tt 60.3 ss 31.6} {
        set nanowatts [leakage [cell $corner gs_nlatch_nand2_x1] "!A&B&CLK&Q"]
        set expected [expr {$microamps * 1e3 * [vdd $corner]}]
        lappend out [within $nanowatts $expected [expr {0.05 * $expected}]]
    }
    set out
} -result {ok ok}

# Each output's switching energy leaves out its load's C V^2: a table that
# still held it, or took it off twice, would move by C V^2 across the loads.
test liberty-figures-3.1 {rise energy moves by far less than C V^2 across the loads} -body {
    set out {}
    foreach corner {tt ss} {
        set library [dict get $libraries $corner]
        foreach cell [gusset::liberty_groups $library cell] {
            foreach pin [gusset::liberty_groups $cell pin] {
                foreach power [gusset::liberty_groups $pin internal_power] {
                    foreach table [gusset::liberty_groups $power rise_power] {
                        if {![dict exists $table attrs index_2]} continue
                        set loads [split [string map {" " ""} [lindex [dict get $table attrs index_2] 0]] ,]
                        set rows [gusset::liberty_values lib $table]
                        set swing [expr {([lindex $loads end] - [lindex $loads 0]) * [vdd $corner] ** 2}]
                        foreach row $rows {
                            set moved [expr {abs([lindex $row end] - [lindex $row 0])}]
                            if {$moved > 0.5 * $swing} {
                                lappend out "[lindex [dict get $cell name] 0] $corner: $moved pJ across the loads"
                            }
                        }
                    }
                }
            }
        }
    }
    set out
} -result {}

# The model's specify delay is the table entry at index (n-1)/2 of each axis
test liberty-figures-4.1 {register clock-to-Q in its model is the tt table's middle entry} -body {
    set timing [lindex [gusset::liberty_groups [pin_group [cell tt gs_dfftspc_r_x1] Q] timing] 0]
    set rise [lindex [gusset::liberty_groups $timing cell_rise] 0]
    set fall [lindex [gusset::liberty_groups $timing cell_fall] 0]
    set rows [gusset::liberty_values lib $rise]
    set i [expr {([llength $rows] - 1) / 2}]
    set j [expr {([llength [lindex $rows 0]] - 1) / 2}]
    set expected "([string trim [lindex $rows $i $j]], [string trim [lindex [gusset::liberty_values lib $fall] $i $j]])"
    set channel [open [file join $root cells gs_dfftspc_r_x1.v]]
    set model [read $channel]
    close $channel
    regexp {\(posedge CLK => \(Q : D\)\) = (\([^)]*\))} $model -> stated
    expr {$stated eq $expected ? "ok" : "$stated, not $expected"}
} -result ok

cleanupTests
