# constraint testbench: latch setups and pulses over the load, the register's pulse for both data moves and its setup of a rising D with a slow clock over the load

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root bench constraints.tcl]
set cases [file join $here cases constraints]
set tables [file join $cases tables.lib]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {return $message}
    return "no error"
}

# listed misses of the project, by key
proc listed {key} {
    set channel [open [file join $::root signoff pending]]
    set text [read $channel]
    close $channel
    return [regexp -line -- "^[string map {. \\.} $key]\\s" $text]
}

# The key of a listed part at CORNER: KEY, or for KEY@CORNER the name before
# the @ at that corner and, at any other, a key that no row lists.
proc part_key {key corner} {
    if {[regexp {^(.*)@(\w+)$} $key - name only]} {return [expr {$only eq $corner ? $name : $key}]}
    return $key
}

# the verdict and the agreement

test constraints-1.1 {a figure just past 5 % of the Liberty's is optimistic, one just short holds} {
    list [verdict 105.1e-12 100e-12] [verdict 104.9e-12 100e-12] [verdict 60e-12 100e-12]
} {optimistic holds holds}

test constraints-1.2 {under 40 ps the 2 ps allowance sets the limit} {
    list [verdict 22.1e-12 20e-12] [verdict 21.9e-12 20e-12]
} {optimistic holds}

test constraints-1.3 {agreement holds both ways, just inside and just past the tolerance} {
    list [agrees 104.9e-12 100e-12] [agrees 95.1e-12 100e-12] [agrees 105.1e-12 100e-12] [agrees 94.9e-12 100e-12] \
        [agrees -11e-12 -10e-12] [agrees -12.1e-12 -10e-12]
} {1 1 0 0 1 0}

proc result {cell check load needed liberty} {
    dict create row [list $cell $check D 1 {} 1 $load] needed $needed liberty $liberty
}

test constraints-1.4 {the worst of a group is its greatest figure, in either order} {
    set slow [result gs_dfftspc_r_x1 pulse 0.001 53.4e-12 53.0e-12]
    set fast [result gs_dfftspc_r_x1 pulse 0.001 49.6e-12 53.0e-12]
    set other [result gs_dfftspc_r_x1 pulse 0.004 56.4e-12 50.3e-12]
    lmap order [list [list $slow $fast $other] [list $fast $slow $other]] {
        lmap group [group_worst $order] {
            list [dict get $group load] [format %.1f [expr {[dict get $group needed] * 1e12}]] [dict get $group agrees]
        }
    }
} {{{0.001 53.4 1} {0.004 56.4 0}} {{0.001 53.4 1} {0.004 56.4 0}}}

test constraints-1.5 {halving keeps the passing end} {
    list [halve {0.0 1.0} 1] [halve {0.0 1.0} 0]
} {{0.0 0.5} {0.5 1.0}}

test constraints-1.6 {a row's slews: the default where it states none, its own where it does} {
    list [row_slews {gs_dfftspc_r_x1 setup D 1 {} 1 0.004}] [row_slews {gs_dfftspc_r_x1 setup D 1 {} 1 0.004 {0.3 0.01}}]
} {{0.01 0.01} {0.3 0.01}}

test constraints-1.7 {a row whose slews are not two numbers fails, naming the row} -body {
    list [failure {row_slews {gs_dfftspc_r_x1 setup D 1 {} 1 0.004 {0.3}}}] \
        [failure {row_slews {gs_dfftspc_r_x1 setup D 1 {} 1 0.004 {0.3 fast}}}]
} -result {{row "gs_dfftspc_r_x1 setup D 1 {} 1 0.004 {0.3}": the slews "0.3" are not a data and a clock slew}\
 {row "gs_dfftspc_r_x1 setup D 1 {} 1 0.004 {0.3 fast}": the slews "0.3 fast" are not a data and a clock slew}}

test constraints-1.11 {a part listed at one corner: its key there, and at another a key that no row lists} {
    list [part_key miss:liberty:register-setup-load@ss ss] [part_key miss:liberty:register-setup-load@ss tt] \
        [listed [part_key miss:liberty:register-setup-load@ss tt]] [part_key miss:liberty:register-pulse tt]
} {miss:liberty:register-setup-load miss:liberty:register-setup-load@ss 0 miss:liberty:register-pulse}

proc setup_result {slews needed liberty} {
    dict create row [list gs_dfftspc_r_x1 setup D 1 {} 1 0.004 $slews] needed $needed liberty $liberty
}

test constraints-1.8 {setups at unequal data slews are groups of their own, in either order} {
    set fast [setup_result {0.01 0.3} 45.4e-12 43.5e-12]
    set slow [setup_result {0.3 0.3} 119.5e-12 113.2e-12]
    lmap order [list [list $fast $slow] [list $slow $fast]] {
        lsort [lmap group [group_worst $order] {
            list [dict get $group slews] [format %.1f [expr {[dict get $group needed] * 1e12}]] [dict get $group agrees]
        }]
    }
} {{{{0.01 0.3} 45.4 1} {{0.3 0.3} 119.5 0}} {{{0.01 0.3} 45.4 1} {{0.3 0.3} 119.5 0}}}

test constraints-1.9 {the register's setup: a short pulse, then the capturing edge with the clock slew and D T before it} {
    set stimulus [stimulus {gs_dfftspc_r_x1 setup D 1 {} 1 0.004 {0.3 0.12}} 1.2 50e-12]
    list [lindex [dict get $stimulus sources] 0] [lindex [dict get $stimulus sources] 1] \
        [format %.1f [expr {[dict get $stimulus from] * 1e12}]] [lrange [dict get $stimulus trigger] 0 1] \
        [format %.1f [expr {[lindex [dict get $stimulus trigger] 2] * 1e12}]]
} {{vclk clk 0 pwl(0 0 5e-11 0 8.33333e-11 1.2 2e-10 1.2 2.33333e-10 0 1.4e-09 0 1.6e-09 1.2)}\
 {vd d 0 pwl(0 0 1.2e-09 0 1.7e-09 1.2)} 1500.0 {clk rise} 1350.0}

test constraints-1.10 {a latch's setup: open from the start, and Q's delay taken from the data} {
    set stimulus [stimulus {gs_nlatch_nand2_x1 setup A 1 {B 1} 0 0.001} 1.2 50e-12]
    list [lindex [dict get $stimulus sources] 0] [format %.1f [expr {[dict get $stimulus from] * 1e12}]] \
        [lindex [dict get $stimulus trigger] 0]
} {{vclk clk 0 pwl(0 1.2 1.4e-09 1.2 1.41667e-09 0)} 1358.3 a}

# reading the Liberty

set library [::gusset::liberty_read $tables]

test constraints-2.1 {a setup table with a load axis, at a load of its index and between two} {
    set table [lindex [dict get [lindex [::gusset::liberty_groups [lindex [::gusset::liberty_groups \
        [::gusset::liberty_cell $library gs_nlatch_nand2_x1] pin] 1] timing] 0] groups] 0]
    set at {constrained_pin_transition 0.01 related_pin_transition 0.01}
    lmap load {0.001 0.004 0.0025 0.016} {format %.2f [expr {[table_value $tables $library $table $at $load] * 1e12}]}
} {62.00 110.00 86.00 302.00}

test constraints-2.2 {a 3-axis table picks its row by both slews, in either order of unequal slews} {
    set table [lindex [dict get [lindex [::gusset::liberty_groups [lindex [::gusset::liberty_groups \
        [::gusset::liberty_cell $library gs_nlatch_nand2_x1] pin] 1] timing] 0] groups] 0]
    lmap at {{constrained_pin_transition 0.3 related_pin_transition 0.01} {constrained_pin_transition 0.01 related_pin_transition 0.3}} {
        format %.0f [expr {[table_value $tables $library $table $at 0.004] * 1e12}]
    }
} {80 310}

test constraints-2.3 {the axes follow the template, clock slew first as well as second} {
    set table [lindex [dict get [lindex [::gusset::liberty_groups [lindex [::gusset::liberty_groups \
        [::gusset::liberty_cell $library gs_dfftspc_r_x1] pin] 0] timing] 0] groups] 0]
    lmap at {{constrained_pin_transition 0.3 related_pin_transition 0.01} {constrained_pin_transition 0.01 related_pin_transition 0.3}} {
        format %.0f [expr {[table_value $tables $library $table $at 0.001] * 1e12}]
    }
} {70 20}

test constraints-2.4 {a table with no load axis gives one figure at every load} {
    set row {gs_platch_nor2_x1 setup A 0 {B 0} 1 0.004}
    list [format %.1f [expr {[liberty_figure $tables $library $row] * 1e12}]] \
        [format %.1f [expr {[liberty_figure $tables $library [lreplace $row end end 0.016]] * 1e12}]]
} {48.9 48.9}

test constraints-2.5 {pulse widths with and without a load axis} {
    list [format %.1f [expr {[liberty_figure $tables $library {gs_nlatch_nand2_x1 pulse A 1 {B 1} 0 0.004}] * 1e12}]] \
        [format %.1f [expr {[liberty_figure $tables $library {gs_platch_nor2_x1 pulse A 0 {B 0} 1 0.004}] * 1e12}]]
} {150.0 71.7}

test constraints-2.15 {a setup at a slow clock and either data slew, between two loads} {
    set table [dict create type rise_constraint name constraint_load_template line 1 attrs [dict create \
        values {{0.02, 0.02, 0.02} {0.04, 0.044, 0.03} {0.09, 0.09, 0.09} {0.11, 0.115, 0.1}}] lines {}]
    lmap sd {0.01 0.3} {
        format %.1f [expr {[table_value $tables $library $table [dict create constrained_pin_transition $sd \
            related_pin_transition 0.3] 0.01] * 1e12}]
    }
} {37.0 107.5}

test constraints-2.6 {a load outside the index fails} -body {
    liberty_figure $tables $library {gs_nlatch_nand2_x1 setup A 1 {B 1} 0 0.032}
} -returnCodes error -result "$tables:57: load 0.032 pF lies outside the index 0.001, 0.004, 0.016"

test constraints-2.7 {a slew that is no point of the index fails} -body {
    set saved $slew
    set slew 0.05
    liberty_figure $tables $library {gs_platch_nor2_x1 setup A 0 {B 0} 1 0.001}
} -cleanup {
    set slew $saved
} -returnCodes error -result "$tables:85: 0.05 is no point of constrained_pin_transition (0.01 0.3)"

test constraints-2.8 {a check the cell does not state fails, naming it} -body {
    liberty_figure $tables $library {gs_platch_nor2_x1 setup A 1 {B 0} 0 0.001}
} -returnCodes error -result "$tables: cell gs_platch_nor2_x1 has no setup_rising rise_constraint on pin A"

test constraints-2.9 {a cell the library does not hold fails} -body {
    liberty_figure $tables $library {gs_mux2_x1 setup A 0 {} 1 0.001}
} -returnCodes error -result "$tables has no cell gs_mux2_x1"

test constraints-2.10 {a table entry that is no number fails, naming file and line} -body {
    set path [file join $cases garbled.lib]
    liberty_figure $path [::gusset::liberty_read $path] {gs_platch_nor2_x1 pulse A 0 {B 0} 1 0.001}
} -returnCodes error -result "[file join $cases garbled.lib]:76: fall_constraint holds \"fast\", not a number"

test constraints-2.11 {a 3-axis table with a row short of its load index fails, naming file and line} -body {
    set path [file join $cases short_row.lib]
    liberty_figure $path [::gusset::liberty_read $path] {gs_nlatch_nand2_x1 setup A 1 {B 1} 0 0.004}
} -returnCodes error -result "[file join $cases short_row.lib]:57: rise_constraint does not hold 4 x 3 values"

test constraints-2.12 {a table takes an index it does not state from its template} -body {
    set table [dict create type fall_constraint name constraint_template line 1 \
        attrs [dict create values {{0.0489, 0.21} {0.035, 0.19}}] lines {}]
    format %.1f [expr {[table_value $tables $library $table {constrained_pin_transition 0.3 related_pin_transition 0.01} 0.001] * 1e12}]
} -result 35.0

test constraints-2.13 {a template that the library does not define fails} -body {
    set table [dict create type fall_constraint name nonesuch_template line 9 attrs [dict create values {{0.1}}] lines {}]
    table_value $tables $library $table {related_pin_transition 0.01} 0.001
} -returnCodes error -result "$tables:9: no lu_table_template nonesuch_template"

test constraints-2.14 {a missing Liberty file fails} -body {
    ::gusset::liberty_read [file join $cases nonesuch.lib]
} -returnCodes error -match glob -result {*nonesuch.lib is missing}

# the levels and netlists that the runs take

test constraints-3.1 {levels: a missing file fails} -body {
    read_levels [file join $cases nonesuch.txt] tt
} -returnCodes error -match glob -result {*nonesuch.txt is missing (make lib writes it)}

test constraints-3.2 {levels: a line that is no number fails, naming file and line} -body {
    read_levels [file join $cases garbled_levels.txt] tt
} -returnCodes error -result "[file join $cases garbled_levels.txt]:3: cannot read \"tt Q 0.0000 high\""

test constraints-3.3 {levels: the corner's line, and no line for another corner} -body {
    list [read_levels [file join $cases levels.txt] ss] [failure {read_levels [file join $cases levels.txt] ff}]
} -result [list {0.0607 1.0800} "[file join $cases levels.txt] has no line for Q at ff"]

test constraints-3.4 {a missing extracted netlist fails} -body {
    ::gusset::char::extracted_ports [file join $cases nonesuch.spice] gs_nlatch_nand2_x1
} -returnCodes error -match glob -result {*nonesuch.spice is missing (signoff extract writes it)}

# The bench on the extracted cells against the committed Liberty: for each
# cell and check, whether the Liberty covers every row (no row needs more than
# it states) and whether its figure is the worst row's within the tolerance
# both ways. A part listed as a miss, at one corner or at both, must still
# miss, so that its row leaves signoff/pending once it is mended.
proc check_part {key problems} {
    if {[listed $key]} {
        puts "listed miss $key: [join $problems {; }]"
        return [expr {[llength $problems] ? "still listed" : "mended: drop $key from signoff/pending"}]
    }
    return [join $problems \n]
}

foreach corner {tt ss} {
    set results [measure $corner [file join $root lib gusset_$corner.lib] [file join $root build extracted] \
        [file join $root build lib] [file join $root build test constraints $corner]]
    foreach result $results {
        say [report_line $result]
    }
    foreach {cell check covers apart} {
        gs_nlatch_nand2_x1 setup miss:liberty:latch-constraint-load miss:liberty:latch-constraint-load
        gs_nlatch_nand2_x1 pulse miss:liberty:latch-constraint-load miss:liberty:latch-constraint-load
        gs_platch_nor2_x1  setup miss:liberty:latch-constraint-load miss:liberty:latch-constraint-load
        gs_platch_nor2_x1  pulse miss:liberty:latch-constraint-load miss:liberty:latch-constraint-load
        gs_dfftspc_r_x1    setup miss:liberty:register-setup-load@ss miss:liberty:register-setup-pessimistic@ss
        gs_dfftspc_r_x1    pulse miss:liberty:register-pulse         miss:liberty:register-pulse
    } {
        set covers [part_key $covers $corner]
        set apart [part_key $apart $corner]
        test constraints-4.$corner.$cell.$check.covers "$cell $check at $corner: the Liberty covers every row" {
            set problems {}
            foreach result $results {
                if {[lrange [dict get $result row] 0 1] ne [list $cell $check]} continue
                if {[dict get $result verdict] ne "holds"} {lappend problems [report_line $result]}
            }
            check_part $covers $problems
        } [expr {[listed $covers] ? "still listed" : ""}]

        test constraints-4.$corner.$cell.$check.agrees "$cell $check at $corner: the Liberty's figure is the worst row's" {
            set problems {}
            foreach group [group_worst $results] {
                if {[dict get $group cell] eq $cell && [dict get $group check] eq $check && ![dict get $group agrees]} {
                    lappend problems "$check at [dict get $group load] pF, slews [join [dict get $group slews] { and }] ns:\
                        the worst row needs [format %.1f [expr {[dict get $group needed] * 1e12}]] ps, the Liberty states\
                        [format %.1f [expr {[dict get $group liberty] * 1e12}]] ps"
                }
            }
            check_part $apart $problems
        } [expr {[listed $apart] ? "still listed" : ""}]
    }
}

cleanupTests
