# characteriser unit tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases characterise]
set out [file join $root build test characterise]
lappend auto_path [file join $root tcl]
package require gusset
gusset rules load [file join $env(PDK_ROOT) ihp-sg13g2]

# helpers

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {return $message}
    return "no error"
}

# Table of a Tcl expression BODY over NETS, first net most significant.
proc truth {nets body} {
    lmap vector [::gusset::char::vectors $nets] {
        dict with vector {}
        expr "($body) ? 1 : 0"
    }
}

# Value of a Liberty expression (& | ! and parentheses) at a dict of levels.
proc evaluate {expression values} {
    regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[dict get $values &]} script
    return [expr "([subst $script]) ? 1 : 0"]
}

# Vectors at which EXPRESSION differs from TABLE; empty where it matches.
proc misses {expression table nets} {
    set code -1
    lmap vector [::gusset::char::vectors $nets] {
        incr code
        expr {[evaluate $expression $vector] == [lindex $table $code] ? [continue] : $vector}
    }
}

# read the five cells once
foreach {key name} {register gs_dfftspc_r_x1 nlatch gs_nlatch_nand2_x1 platch gs_platch_nor2_x1 \
        mux gs_mux2_x1 xor gs_xor2_x1} {
    puts "reading $name"
    set $key [::gusset::char::read_cell [::gusset::netlist_read [file join $root cells $name.spice]]]
}

# cell kinds and functions

test characterise-1.1 {the register takes D on the rising edge of CLK} -body {
    list [dict get $register kind] [dict get $register edge] [dict get $register clock] \
        [dict get $register data] [dict get $register outputs] \
        [expr {[dict get $register fn,Q] eq [truth D {$D}]}] \
        [::gusset::char::expression [dict get $register fn,Q] D]
} -result {register 1 CLK D Q 1 D}

test characterise-1.2 {the n-latch is open at CLK high, holds statically and passes A NAND B} -body {
    set fn [dict get $nlatch fn,Q]
    list [dict filter $nlatch key kind enable static_hold clock data] \
        [expr {$fn eq [truth {A B} {!($A && $B)}]}] [misses [::gusset::char::expression $fn {A B}] $fn {A B}]
} -result {{clock CLK data {A B} enable 1 kind latch static_hold 1} 1 {}}

test characterise-1.3 {the n-latch presets Q wherever A or B is low, and never clears} -body {
    list [expr {[dict get $nlatch preset,Q] eq [truth {A B} {!$A || !$B}]}] [dict get $nlatch clear,Q]
} -result {1 {0 0 0 0}}

test characterise-1.4 {the p-latch is open at CLK low, holds statically and passes A NOR B} -body {
    set fn [dict get $platch fn,Q]
    list [dict filter $platch key kind enable static_hold clock data] \
        [expr {$fn eq [truth {A B} {!($A || $B)}]}] [misses [::gusset::char::expression $fn {A B}] $fn {A B}]
} -result {{clock CLK data {A B} enable 0 kind latch static_hold 1} 1 {}}

test characterise-1.5 {the p-latch clears Q wherever A or B is high, and never presets} -body {
    list [expr {[dict get $platch clear,Q] eq [truth {A B} {$A || $B}]}] [dict get $platch preset,Q]
} -result {1 {0 0 0 0}}

test characterise-1.6 {the mux is combinational, Y = S ? A1 : A0} -body {
    set fn [dict get $mux fn,Y]
    list [dict get $mux kind] [dict get $mux clock] [dict get $mux data] \
        [expr {$fn eq [truth {A0 A1 S} {$S ? $A1 : $A0}]}] [::gusset::char::expression $fn {A0 A1 S}]
} -result {combinational {} {A0 A1 S} 1 (A1&S)|(A0&!S)}

test characterise-1.7 {the xor is combinational, Y = A ^ B} -body {
    set fn [dict get $xor fn,Y]
    list [dict get $xor kind] [expr {$fn eq [truth {A B} {$A ^ $B}]}] \
        [misses [::gusset::char::expression $fn {A B}] $fn {A B}]
} -result {combinational 1 {}}

# expressions of truth tables

test characterise-2.1 {tables of all zeros and all ones are the constants} -body {
    list [::gusset::char::expression {0 0 0 0} {A B}] [::gusset::char::expression {1 1 1 1 1 1 1 1} {A B C}]
} -result {0 1}

test characterise-2.2 {a table that follows one input is that literal} -body {
    set table [truth {A B C} {$B}]
    list [::gusset::char::expression $table {A B C}] [::gusset::char::expression [truth {A B} {!$A}] {A B}]
} -result {B !A}

test characterise-2.3 {the XOR of two inputs evaluates to its table} -body {
    set table [truth {A B} {$A ^ $B}]
    misses [::gusset::char::expression $table {A B}] $table {A B}
} -result {}

test characterise-2.4 {the 3-input majority evaluates to its table} -body {
    set table [truth {A B C} {$A + $B + $C >= 2}]
    set expression [::gusset::char::expression $table {A B C}]
    list [misses $expression $table {A B C}] [llength [split $expression |]]
} -result {{} 3}

test characterise-2.5 {each of the 16 functions of two inputs evaluates to its table} -body {
    set wrong {}
    for {set code 0} {$code < 16} {incr code} {
        set table [lmap bit {3 2 1 0} {expr {($code >> $bit) & 1}}]
        set expression [::gusset::char::expression $table {P Q}]
        if {[llength [misses $expression $table {P Q}]]} {lappend wrong $table $expression}
    }
    set wrong
} -result {}

# arcs and their senses

test characterise-3.1 {xor: A is positive with B low and negative with B high} -body {
    ::gusset::char::pin_arcs [dict get $xor fn,Y] {A B} A
} -result {{B 0} positive {B 1} negative}

test characterise-3.2 {xor: B is positive with A low and negative with A high} -body {
    ::gusset::char::pin_arcs [dict get $xor fn,Y] {A B} B
} -result {{A 0} positive {A 1} negative}

test characterise-3.3 {mux: S moves Y only where A0 and A1 differ} -body {
    ::gusset::char::pin_arcs [dict get $mux fn,Y] {A0 A1 S} S
} -result {{A0 0 A1 1} positive {A0 1 A1 0} negative}

test characterise-3.4 {when conditions only where an input has both senses} -body {
    list [::gusset::char::arc_when $xor A Y positive] [::gusset::char::arc_when $xor A Y negative] \
        [::gusset::char::arc_when $mux A0 Y positive]
} -result {!B B {}}

test characterise-3.5 {the n-latch's preset arcs: each input falling with the other high} -body {
    ::gusset::char::force_arcs $nlatch
} -result {{A Q 0 1 {B 1}} {B Q 0 1 {A 1}}}

# worst of several arc tables

set fast {cell_rise {{0.1 0.4} {0.5 0.2}} rise_transition {{0.3 0.1} {0.2 0.6}} rise_power {{1.0 2.0} {3.0 4.0}}}
set slow {cell_rise {{0.3 0.2} {0.1 0.6}} rise_transition {{0.1 0.5} {0.4 0.2}} rise_power {{3.0 4.0} {1.0 2.0}}}
set worst {cell_rise {{0.3 0.4} {0.5 0.6}} rise_transition {{0.3 0.5} {0.4 0.6}} rise_power {{2.0 3.0} {2.0 3.0}}}

test characterise-4.1 {table_worst takes the greatest delay and slew and the mean energy} -body {
    ::gusset::char::table_worst [list $fast $slow]
} -result $worst

test characterise-4.2 {table_worst does not depend on the order of the tables} -body {
    ::gusset::char::table_worst [list $slow $fast]
} -result $worst

# output levels from leakage states

set low1 {!A 1.0 {Y 0.02} {Y 1}}
set low2 {A 1.0 {Y 0.05} {Y 1}}
set high1 {!B 1.0 {Y 1.15} {Y 1}}
set high2 {B 1.0 {Y 1.19} {Y 1}}

test characterise-5.1 {output_levels gives the highest low and the lowest high} -body {
    ::gusset::output_levels [list $low1 $low2 $high1 $high2] Y 1.2
} -result {0.05 1.15}

test characterise-5.2 {output_levels in the reverse order} -body {
    ::gusset::output_levels [list $high2 $high1 $low2 $low1] Y 1.2
} -result {0.05 1.15}

test characterise-5.3 {output_levels skips the states where Y floats} -body {
    ::gusset::output_levels [list $low1 {C 1.0 {Y 0.4} {Y 0}} $high2 {D 1.0 {Y 0.7} {Y 0}} $high1] Y 1.2
} -result {0.02 1.15}

test characterise-5.4 {output_levels with no high level is an error} -body {
    failure {::gusset::output_levels [list $low1 $low2] Y 1.2}
} -result {gusset views: Y is not seen at both levels in the leakage run}

test characterise-5.5 {steady_levels gives the levels of each output} -body {
    ::gusset::char::steady_levels {outputs Y} [list $high1 $low1] 1.2
} -result {Y {0.02 1.15}}

# supply energy

test characterise-6.1 {supply_energy against a hand calculation, 1.2 V x (2 fC - 1 uA x 0.2 ns - 3 uA x 0.8 ns)} -body {
    set values {p_ed -2e-15 p_en 0 p_bd -1e-6 p_bn 0 p_ld -2e-6 p_ln -1e-6}
    set energy [::gusset::char::supply_energy $values p 1.2 0.2e-9 0.8e-9]
    set expected [expr {1.2 * (2e-15 - 1e-6 * 0.2e-9 - 3e-6 * 0.8e-9)}]
    expr {abs($energy - $expected) <= 1e-6 * abs($expected)}
} -result 1

test characterise-6.2 {supply_energy: the currents before and after the edge are not swapped} -body {
    set values {p_ed -2e-15 p_en 0 p_bd -1e-6 p_bn 0 p_ld 0 p_ln 0}
    set early [::gusset::char::supply_energy $values p 1.0 0.1e-9 0.9e-9]
    set late [::gusset::char::supply_energy $values p 1.0 0.9e-9 0.1e-9]
    list [format %.3g $early] [format %.3g $late]
} -result {1.9e-15 1.1e-15}

# corners

test characterise-7.1 {corners_read gives tt and ss from the limits file} -body {
    ::gusset::corners_read [file join $root signoff gusset.limits.toml]
} -result {{name tt process tt vdd 1.2 temp 25} {name ss process ss vdd 1.08 temp 125}}

test characterise-7.2 {corners_read: a missing file} -body {
    failure {::gusset::corners_read [file join $cases corners_missing.toml]}
} -result "gusset: corner file [file join $cases corners_missing.toml] is missing"

test characterise-7.3 {corners_read: a line that is no key = value} -body {
    failure {::gusset::corners_read [file join $cases corners_garbled.toml]}
} -result "[file join $cases corners_garbled.toml]:4: cannot read \"vdd 1.2\""

test characterise-7.4 {corners_read: vdd that is no number} -body {
    failure {::gusset::corners_read [file join $cases corners_vdd_word.toml]}
} -result "[file join $cases corners_vdd_word.toml]:3: vdd = \"high\" is no number"

test characterise-7.5 {corners_read: vdd of 0} -body {
    failure {::gusset::corners_read [file join $cases corners_vdd_zero.toml]}
} -result "[file join $cases corners_vdd_zero.toml]:1: vdd = 0 is not above 0"

test characterise-7.6 {corners_read: a process that is no corner of the kit} -body {
    failure {::gusset::corners_read [file join $cases corners_nokit.toml]}
} -result "[file join $cases corners_nokit.toml]:1: process = \"nokit\" is none of tt, ss, ff, sf, fs"

test characterise-7.7 {corners_read: the second corner has no temp} -body {
    failure {::gusset::corners_read [file join $cases corners_no_temp.toml]}
} -result "[file join $cases corners_no_temp.toml]:7: a \[\[corner\]\] without temp"

test characterise-7.8 {corners_read: a file with no corner} -body {
    failure {::gusset::corners_read [file join $cases corners_none.toml]}
} -result "gusset: [file join $cases corners_none.toml] states no \[\[corner\]\]"

# Liberty reading

set rise_lib [file join $cases case_rise.lib]
set fall_lib [file join $cases case_fall.lib]

proc pin_group {library name} {
    foreach pin [::gusset::liberty_groups [::gusset::liberty_cell $library gs_case_ff] pin] {
        if {[dict get $pin name] eq $name} {return $pin}
    }
}

test characterise-8.1 {liberty_read: the delay table with its line joins} -body {
    set library [::gusset::liberty_read $rise_lib]
    set timing [lindex [::gusset::liberty_groups [pin_group $library Q] timing] 0]
    set table [lindex [dict get $timing groups] 0]
    list [dict get $library name] [dict get $timing attrs timing_type] [dict get $table type] \
        [dict get $table attrs index_2] [::gusset::liberty_values $rise_lib $table]
} -result {case_lib rising_edge cell_rise {{0.001, 0.004, 0.016}} {{0.101 0.102 0.103} {0.201 0.202 0.203} {0.301 0.302 0.303}}}

test characterise-8.2 {liberty_read: the setup and hold groups of D} -body {
    set library [::gusset::liberty_read $rise_lib]
    lmap timing [::gusset::liberty_groups [pin_group $library D] timing] {
        list [dict get $timing attrs timing_type] [lmap table [dict get $timing groups] {
            list [dict get $table type] [::gusset::liberty_values $rise_lib $table]
        }]
    }
} -result {{setup_rising {{rise_constraint {{0.048 0.071} {0.052 0.093}}} {fall_constraint {{0.036 0.081} {0.062 0.103}}}}} {hold_rising {{rise_constraint {{-0.007 0.011} {-0.032 0.013}}} {fall_constraint {{-0.019 0.021} {-0.042 0.023}}}}}}

test characterise-8.3 {liberty_read: a comment that never ends} -body {
    failure {::gusset::liberty_read [file join $cases bad_comment.lib]}
} -result "[file join $cases bad_comment.lib]:3: a comment that never ends"

test characterise-8.4 {liberty_read: a string that never ends} -body {
    failure {::gusset::liberty_read [file join $cases bad_string.lib]}
} -result "[file join $cases bad_string.lib]:7: a string that never ends"

test characterise-8.5 {liberty_read: a file that does not start with library names file and line} -body {
    failure {::gusset::liberty_read [file join $cases bad_start.lib]}
} -match glob -result "[file join $cases bad_start.lib]:\[0-9\]*: *library*"

test characterise-8.6 {liberty_values: a table entry that is no number names file and line} -body {
    set path [file join $cases bad_value.lib]
    set pin [lindex [::gusset::liberty_groups [::gusset::liberty_cell [::gusset::liberty_read $path] gs_case_ff] pin] 0]
    set table [lindex [dict get [lindex [::gusset::liberty_groups $pin timing] 0] groups] 0]
    failure {::gusset::liberty_values $path $table}
} -match glob -result "[file join $cases bad_value.lib]:\[0-9\]*: *\"fast\"*"

test characterise-8.7 {Liberty text from lib_table reads back} -setup {
    file mkdir $out
} -body {
    set path [file join $out table.lib]
    set lines [::gusset::char::lib_table 2 cell_fall delay_template {0.01 0.05} {0.001 0.004} {{0.1234567 2e-05} {1 0.25}}]
    set channel [open $path w]
    puts $channel "library (t) \{\n[join $lines \n]\n\}"
    close $channel
    ::gusset::liberty_values $path [lindex [dict get [::gusset::liberty_read $path] groups] 0]
} -result {{0.123457 2e-05} {1 0.25}}

# specify blocks from Liberty

test characterise-9.1 {specify_entry: the centre of a 3x3 table and the first entry of a 2x2} -body {
    set library [::gusset::liberty_read $rise_lib]
    set delay [lindex [dict get [lindex [::gusset::liberty_groups [pin_group $library Q] timing] 0] groups] 0]
    set setup [lindex [dict get [lindex [::gusset::liberty_groups [pin_group $library D] timing] 0] groups] 0]
    list [::gusset::specify_entry $rise_lib $delay] [::gusset::specify_entry $rise_lib $setup]
} -result {0.202 0.048}

set specify {{} {  specify} {    (posedge CLK => (Q : D)) = (0.202, 0.202);} {    $setuphold(posedge CLK, D, 0.048, -0.007);} {  endspecify}}

test characterise-9.2 {specify_lines: the greater constraint in rise} -body {
    ::gusset::specify_lines gs_case_ff $rise_lib Q
} -result [list $rise_lib {} {*}$specify]

test characterise-9.3 {specify_lines: the greater constraint in fall} -body {
    ::gusset::specify_lines gs_case_ff $fall_lib Q
} -result [list $fall_lib {} {*}$specify]

test characterise-9.4 {specify_lines: a cell that the file does not hold, and a missing file} -body {
    list [::gusset::specify_lines gs_other $rise_lib Q] [::gusset::specify_lines gs_case_ff [file join $cases missing.lib] Q]
} -result [list [list {} "$rise_lib has no cell gs_other"] [list {} "[file join $cases missing.lib] does not exist yet"]]

test characterise-10.1 {specify_expression: Liberty operators become Verilog ones} -body {
    lmap text {{A B} A+B !A*B {(A B)+!C}} {::gusset::specify_expression $text}
} -result {{A & B} A|B !A&B {(A & B)|!C}}

# ngspice runs and their values

set saved_workers [expr {[info exists env(GUSSET_WORKERS)] ? $env(GUSSET_WORKERS) : ""}]
set env(GUSSET_WORKERS) 1
set good "* good\nv1 1 0 1\nr1 1 0 2k\n.control\nop\nlet cur = -i(v1)\nprint cur\nquit\n.endc\n.end\n"
set bad "* bad\nv1 1 0 1\nqbad 1 2 3 nomodel\n.op\n.end\n"

test characterise-11.1 {workers follows GUSSET_WORKERS and rejects 0 and x} -body {
    set seen [list [::gusset::char::workers]]
    foreach count {0 x} {
        set env(GUSSET_WORKERS) $count
        lappend seen [failure ::gusset::char::workers]
    }
    set seen
} -cleanup {
    set env(GUSSET_WORKERS) 1
} -result {1 {characterise: GUSSET_WORKERS is "0", not a whole number of 1 or more} {characterise: GUSSET_WORKERS is "x", not a whole number of 1 or more}}

test characterise-11.2 {pool_run: a deck that runs gives its log} -body {
    set logs [::gusset::char::pool_run [list [dict create name good folder [file join $out good] deck $good]]]
    list [dict keys $logs] [::gusset::char::values [dict get $logs good] cur good]
} -result {good {cur 5.000000e-04}}

test characterise-11.3 {pool_run: a deck that ngspice rejects is an error naming the run} -body {
    failure {::gusset::char::pool_run [list [dict create name good folder [file join $out good] deck $good] \
        [dict create name bad folder [file join $out bad] deck $bad]]}
} -match glob -result "characterise: 1 of 2 ngspice runs failed:\nbad ([file join $out bad]): *"

test characterise-11.4 {values: a name that the run did not print} -body {
    failure {::gusset::char::values "lk = 1.5e-09\n" {lk o_y} leakage0}
} -result {characterise: run leakage0 printed no value for o_y}

test characterise-11.5 {values: a value that is no number} -body {
    failure {::gusset::char::values "lk = 0.000000e+00,1.000000e+00\n" lk leakage0}
} -result {characterise: run leakage0 printed lk = "0.000000e+00,1.000000e+00", not a number}

test characterise-11.6 {values: an infinite value as ngspice prints it is no number} -body {
    failure {::gusset::char::values "lk = -inf\n" lk leakage0}
} -result {characterise: run leakage0 printed lk = "-inf", not a number}

if {$saved_workers eq ""} {unset env(GUSSET_WORKERS)} else {set env(GUSSET_WORKERS) $saved_workers}

# cell area

test characterise-12.1 {lef_area is the width times the height of SIZE} -body {
    set path [file join $root lef gs_mux2_x1.lef]
    set channel [open $path]
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [read $channel] -> width height
    close $channel
    expr {[::gusset::lef_area $path gs_mux2_x1] == $width * $height}
} -result 1

test characterise-12.2 {lef_area: a missing file} -body {
    failure {::gusset::lef_area [file join $cases gs_other.lef] gs_other}
} -result "gusset views: [file join $cases gs_other.lef] is missing (gusset views gs_other -lef writes it)"

# views -lib options
test characterise-13.1 {views: -lib with no corners is an error} -body {
    failure {gusset views gs_mux2_x1 -lib}
} -match glob -result {gusset views: -lib needs corners, as tt,ss *}

test characterise-13.2 {views: a corner that the specification does not state is an error} -body {
    failure {gusset views gs_mux2_x1 -lib tt,nokit -corners [file join $root signoff gusset.limits.toml]}
} -match glob -result {gusset views: corner "nokit" is not in */gusset.limits.toml (it states tt, ss)}

test characterise-13.3 {views: a cell with no LEF is an error before any run} -body {
    failure {gusset views gs_nocell -lib tt -out [file join $out nolef] -corners [file join $root signoff gusset.limits.toml]}
} -match glob -result {gusset views: */lef/gs_nocell.lef is missing*}

# data inputs: six are read, seven are refused
test characterise-14.1 {read_cell: a six-input gate is read} -body {
    set cell [::gusset::char::read_cell [::gusset::netlist_read [file join $cases nand6.spice]]]
    list [dict get $cell kind] [::gusset::char::expression [dict get $cell fn,Y] [dict get $cell data]]
} -result {combinational !A6|!A5|!A4|!A3|!A2|!A1}

test characterise-14.2 {read_cell: a seven-input gate is refused with the file named} -body {
    failure {::gusset::char::read_cell [::gusset::netlist_read [file join $cases nand7.spice]]}
} -match glob -result {*nand7.spice:2: 7 data inputs, above the 6 that are characterised}

# a second output of a register
test characterise-15.1 {plan: a register's second output gets its own clock arc} -body {
    set netlist [::gusset::netlist_read [file join $cases dff_qqn.spice]]
    set info [::gusset::char::read_cell $netlist]
    set ctx [dict create cell gs_dff_qqn ports [dict get $netlist ports] extracted [file join $cases dff_qqn.spice] \
        kit [file join $env(PDK_ROOT) ihp-sg13g2] corner {name tt process tt vdd 1.2 temp 25} info $info \
        least {Q 0 QN 0} levels {Q {0 1.2} QN {0 1.2}}]
    set arcs {}
    foreach job [::gusset::char::plan_arcs $ctx [file join $out plan]] {
        if {[dict get $job kind] eq "arc"} {lappend arcs "[dict get $job arc pin]>[dict get $job arc out]"}
    }
    list $arcs [::gusset::char::lib_function $info Q] [::gusset::char::lib_function $info QN]
} -result {{CLK>Q CLK>QN} IQ IQN}

# max_capacitance from the transition tables
test characterise-16.1 {max_load: the greatest load whose transitions stay within the greatest slew} -body {
    set rows {{0.02 0.1 0.29 0.31} {0.03 0.12 0.25 0.5}}
    set result [dict create timing [list [dict create out Q tables [dict create rise_transition $rows]]]]
    ::gusset::char::max_load $result Q {0.001 0.004 0.016 0.032}
} -result 0.016

test characterise-16.2 {max_load: the worst of two tables, in either order} -body {
    set low {{0.02 0.1 0.2 0.25}}
    set high {{0.02 0.31 0.4 0.5}}
    set out {}
    foreach pair [list [list $low $high] [list $high $low]] {
        lassign $pair first second
        set result [dict create timing [list [dict create out Q tables [dict create rise_transition $first fall_transition $second]]]]
        lappend out [::gusset::char::max_load $result Q {0.001 0.004 0.016 0.032}]
    }
    set out
} -result {0.001 0.001}

# setups and pulse widths over the load
test characterise-17.1 {constraint_loads: pulse widths at every third load of the grid, up to and with max_capacitance} -body {
    list [::gusset::char::constraint_loads pulse 0.001 0.016] [::gusset::char::constraint_loads pulse 0.001 0.008] \
        [::gusset::char::constraint_loads pulse 0 0.032] [::gusset::char::constraint_loads pulse 0.001 0.001]
} -result {{0.001 0.008 0.016} {0.001 0.008} {0.001 0.008 0.032} 0.001}

test characterise-17.2 {constraint_loads: a max_capacitance just short of a grid load stops at the load below} -body {
    list [::gusset::char::constraint_loads pulse 0.001 0.0079] [::gusset::char::constraint_loads pulse 0.0007 0.032] \
        [::gusset::char::constraint_loads setup 0.001 0.0159]
} -result {{0.001 0.004} {0.0007 0.004 0.032} {0.001 0.002 0.004 0.008}}

test characterise-17.3 {constraint_loads: a max_capacitance under every load is an error} -body {
    list [failure {::gusset::char::constraint_loads pulse 0.001 0.0009}] [failure {::gusset::char::constraint_loads setup 0.001 0.0009}]
} -result {{characterise: no load of the grid lies within max_capacitance 0.0009 pF} {characterise: no load of the grid lies within max_capacitance 0.0009 pF}}

test characterise-17.3.1 {constraint_loads: setups at every load of the grid, from a least load off the grid} -body {
    list [::gusset::char::constraint_loads setup 0.001 0.032] [::gusset::char::constraint_loads setup 0.0007 0.004]
} -result {{0.001 0.002 0.004 0.008 0.016 0.032} {0.0007 0.001 0.002 0.004}}

test characterise-17.3.2 {constraint_loads: a check with no load step is an error} -body {
    failure {::gusset::char::constraint_loads hold 0.001 0.032}
} -result {characterise: no load step for the check "hold"}

test characterise-17.4 {clock_moves: the register's pulse takes D rising and D falling, the n-latch's one move} -body {
    list [::gusset::char::clock_moves $register] [::gusset::char::clock_moves $nlatch] [::gusset::char::old_new $register]
} -result {{{{D 0} {D 1}} {{D 1} {D 0}}} {{{A 0 B 1} {A 1 B 1}}} {{D 0} {D 1}}}

test characterise-17.5 {keep_worst keeps the pointwise greatest, in either order} -body {
    set worst {}
    foreach order {{{1 5} {3 2}} {{3 2} {1 5}}} {
        set kept [dict create]
        foreach values $order {::gusset::char::keep_worst kept {A 0.004} $values}
        lappend worst [dict get $kept A 0.004]
    }
    set worst
} -result {{3 5} {3 5}}

test characterise-17.6 {a floor of a bisection ends it with the lower end and no step} -body {
    set text [::gusset::char::bisection 0 1e-11 8e-10 3e-9 q {} {{meas tran qe find v(q) at=2e-9}} {(qe > 0.6)}]
    list [regexp -line {^set steps = 10$} $text] [regexp {echo "cf_0 = 1"\n  set hi = "\$lo"\n  set steps = 0\n} $text] \
        [regexp -line {^repeat \$steps$} $text]
} -result {1 1 1}

# Liberty of a latch with its setup and pulse width over the load
proc latch_result {loads} {
    set setup [dict create]
    set pulse [dict create]
    set k 0
    foreach load $loads {
        dict set setup $load [list [expr {0.06 + $k}] [expr {0.26 + $k}] [expr {0.03 + $k}] [expr {0.22 + $k}]]
        dict set pulse $load [list [expr {0.09 + $k}] [expr {0.5 + $k}]]
        incr k
    }
    dict create info $::nlatch checks [list [dict create pin A type setup_falling rise $setup fall ""] \
        [dict create pin A type hold_falling rise [dict create [lindex $loads 0] {-0.01 -0.1 0.08 -0.08}] fall ""]] \
        pulse [dict create 1 $pulse] pins [dict create A {rise_capacitance 0.0016 fall_capacitance 0.0016 rise_power {} fall_power {}} \
        CLK {rise_capacitance 0.0019 fall_capacitance 0.0019 rise_power {} fall_power {}}]
}
proc written {lines} {
    set folder [file join $::root build test characterise]
    set path [file join $folder latch.lib]
    file mkdir $folder
    set channel [open $path w]
    puts $channel "library (t) \{\n[join $lines \n]\n\}"
    close $channel
    return $path
}

test characterise-17.7 {a setup over three loads is a table of rows over the load, with the output named} -body {
    set lines [::gusset::char::lib_input [latch_result {0.001 0.004 0.016}] A]
    set path [written $lines]
    set pin [lindex [dict get [::gusset::liberty_read $path] groups] 0]
    set setup [lindex [::gusset::liberty_groups $pin timing] 0]
    set hold [lindex [::gusset::liberty_groups $pin timing] 1]
    set table [lindex [dict get $setup groups] 0]
    list [dict get $setup attrs related_output_pin] [lindex [dict get $table name] 0] [dict get $table attrs index_3] \
        [::gusset::liberty_values $path $table] [dict exists $hold attrs related_output_pin] \
        [lindex [dict get [lindex [dict get $hold groups] 0] name] 0] [::gusset::specify_entry $path $table]
} -result {Q constraint_load_template {{0.001, 0.004, 0.016}} {{0.06 1.06 2.06} {0.26 1.26 2.26} {0.03 1.03 2.03} {0.22 1.22 2.22}} 0 constraint_template 1.06}

test characterise-17.8 {a pulse width over three loads has rows over the clock slew, each over the load} -body {
    set path [written [::gusset::char::lib_input [latch_result {0.001 0.004 0.016}] CLK]]
    set pin [lindex [dict get [::gusset::liberty_read $path] groups] 0]
    set width [lindex [::gusset::liberty_groups $pin timing] 0]
    set table [lindex [dict get $width groups] 0]
    list [dict get $width attrs related_output_pin] [lindex [dict get $table name] 0] [::gusset::liberty_values $path $table] \
        [::gusset::specify_entry $path $table]
} -result {Q width_load_template {{0.09 1.09 2.09} {0.5 1.5 2.5}} 1.09}

test characterise-17.9 {a single load keeps the tables without a load axis} -body {
    set path [written [concat [::gusset::char::lib_input [latch_result 0.001] A] [::gusset::char::lib_input [latch_result 0.001] CLK]]]
    set found {}
    foreach pin [dict get [::gusset::liberty_read $path] groups] {
        foreach timing [::gusset::liberty_groups $pin timing] {
            lappend found [dict exists $timing attrs related_output_pin] [lindex [dict get [lindex [dict get $timing groups] 0] name] 0]
        }
    }
    set found
} -result {0 constraint_template 0 constraint_template 0 width_template}

test characterise-17.10 {specify_entry: a 3-axis table whose rows do not fill its first two indexes fails} -body {
    set path [file join $cases short_3d.lib]
    set table [lindex [dict get [lindex [::gusset::liberty_groups [lindex [dict get [::gusset::liberty_read $path] groups] 0] timing] 0] groups] 0]
    failure {::gusset::specify_entry $path $table}
} -match glob -result "[file join $cases short_3d.lib]:*: rise_constraint holds 3 rows, not 2 x 2"

cleanupTests
