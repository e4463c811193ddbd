#!/usr/bin/env tclsh
# Schematic testbench

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measures.tcl]

# Define corners and cells
set corners {
    tt {section mos_tt vdd 1.2  temp 25  clock 1.0e9}
    ss {section mos_ss vdd 1.08 temp 125 clock 0.5e9}
    ff {section mos_ff vdd 1.32 temp 125 clock 1.0e9}
    fs {section mos_fs vdd 1.2  temp 25  clock 1.0e9}
    sf {section mos_sf vdd 1.2  temp 25  clock 1.0e9}
}

set cells {
    gs_xor2_x1         {ports {A B Y VDD VSS VNW VSUB} test gate}
    gs_mux2_x1         {ports {A0 A1 S Y VDD VSS VNW VSUB} test gate}
    gs_dfftspc_r_x1    {ports {D CLK Q VDD VSS VNW VSUB} test register}
    gs_nlatch_nand2_x1 {ports {A B CLK Q VDD VSS VNW VSUB} test latch polarity 0}
    gs_platch_nor2_x1  {ports {A B CLK Q VDD VSS VNW VSUB} test latch polarity 1}
}

# Describe the combinational cells and their kit counterparts
set gates {
    gs_xor2_x1 {
        inputs {A B}
        function {{a b} {expr {$a ^ $b}}}
        kit sg13g2_xor2_1
        kit_ports {Y A B}
        states {{0 0} {1 0} {1 1} {0 1} {0 0} {0 1} {1 1} {1 0} {0 0}}
    }
    gs_mux2_x1 {
        inputs {A0 A1 S}
        function {{a0 a1 s} {expr {$s ? $a1 : $a0}}}
        kit sg13g2_mux2_1
        kit_ports {Y A0 A1 S}
        states {
            {0 0 0} {1 0 0} {0 0 0} {0 1 0} {0 1 1} {0 0 1} {0 1 1} {0 1 0} {1 1 0}
            {1 0 0} {1 0 1} {1 0 0} {1 1 0} {1 1 1} {1 0 1} {1 1 1} {1 1 0} {0 1 0}
        }
    }
}

# Set the device sizes that the slice template can draw
set length 0.13
set width_limits {sg13_lv_nmos {0.30 0.96} sg13_lv_pmos {0.30 1.44}}

# Set loads, stimulus and search limits
set gate_load 10e-15
set input_ramp 50e-12
set gate_hold 1e-9
set latch_load 5e-15
set latch_hold 1e-9
set register_load 5e-15
set register_bits {1 1 0 0 1 0 1 1 0}
set setup_steps 7
set fmax_bounds {1.0e9 20.0e9}
set fmax_steps 8

proc say {text} {
    puts $text
    flush stdout
}

proc abort {text} {
    puts stderr "schematic: $text"
    exit 1
}

proc number {value} {
    return [format %.6e $value]
}

proc ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

proc femto {farads} {
    return [format %.2f [expr {$farads * 1e15}]]
}

# Collect results
set rows {}
set failures 0

proc row {label value unit verdict} {
    global rows failures
    lappend rows [list $label $value $unit $verdict]
    if {[string match FAIL* $verdict]} {
        incr failures
    }
}

proc print_table {title} {
    global rows
    say ""
    say $title
    set format "%-44s %12s %-5s %s"
    say [format $format check value unit result]
    say [string repeat - 72]
    foreach entry $rows {
        lassign $entry label value unit verdict
        say [format $format $label $value $unit $verdict]
    }
}

# Check arguments and tools

if {[llength $argv] != 2} {
    abort "usage: tclsh bench/schematic.tcl CELL CORNER (CELL: [join [dict keys $cells] {, }]; CORNER: [join [dict keys $corners] {, }])"
}
lassign $argv cell corner

if {![dict exists $cells $cell]} {
    abort "unknown cell \"$cell\" (known: [join [dict keys $cells] {, }])"
}
if {![dict exists $corners $corner]} {
    abort "unknown corner \"$corner\" (known: [join [dict keys $corners] {, }])"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    abort "PDK_ROOT is not set"
}
foreach tool {ngspice} {
    if {[auto_execok $tool] eq ""} {
        abort "$tool not found on PATH"
    }
}

set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models cornerMOSlv.lib]
set osdi_files [list \
    [file join $kit libs.tech ngspice osdi psp103.osdi] \
    [file join $kit libs.tech ngspice osdi psp103_nqs.osdi]]
set kit_cells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
foreach path [list $models {*}$osdi_files $kit_cells] {
    if {![file readable $path]} {
        abort "kit file missing: $path"
    }
}

# Read the corner
set section [dict get $corners $corner section]
set vdd [dict get $corners $corner vdd]
set temp [dict get $corners $corner temp]
set half [expr {$vdd / 2.0}]

# Read the cell netlist
proc length_um {path number key text} {
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([un]?)$} $text -> mantissa unit]} {
        abort "$path:$number: $key value \"$text\" is not a length in u or n"
    }
    switch -- $unit {
        u {return [expr {double($mantissa)}]}
        n {return [expr {$mantissa / 1000.0}]}
        default {return [expr {$mantissa * 1e6}]}
    }
}

proc read_cell {root path name expected_ports} {
    global length width_limits
    set full [file join $root $path]
    if {![file readable $full]} {
        abort "cell netlist missing: $path"
    }
    set handle [open $full]
    set lines [split [read $handle] \n]
    close $handle

    set state outside
    set body {}
    set devices 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            if {$state eq "inside"} {
                lappend body $text
            }
            continue
        }
        set words [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $words 0]]

        if {$keyword eq ".subckt"} {
            if {$state ne "outside"} {
                abort "$path:$number: second .subckt \"$text\""
            }
            if {[lindex $words 1] ne $name} {
                abort "$path:$number: subckt name \"[lindex $words 1]\", expected $name"
            }
            if {[lrange $words 2 end] ne $expected_ports} {
                abort "$path:$number: ports \"[lrange $words 2 end]\", expected \"$expected_ports\""
            }
            set state inside
            lappend body $text
            continue
        }

        if {$keyword eq ".ends"} {
            if {$state ne "inside"} {
                abort "$path:$number: .ends without .subckt"
            }
            set state done
            lappend body .ends
            continue
        }

        if {$state ne "inside" || [string index $keyword 0] ne "m"} {
            abort "$path:$number: unexpected line \"$text\""
        }
        if {[llength $words] < 6} {
            abort "$path:$number: device line too short \"$text\""
        }
        lassign $words device drain gate source bulk model
        switch -- $model {
            sg13_lv_nmos {set wanted_bulk VSUB}
            sg13_lv_pmos {set wanted_bulk VNW}
            default {abort "$path:$number: model \"$model\" is not sg13_lv_nmos or sg13_lv_pmos"}
        }
        if {$bulk ne $wanted_bulk} {
            abort "$path:$number: $device bulk \"$bulk\", expected $wanted_bulk"
        }
        set parameters {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                abort "$path:$number: parameter \"$word\" is not key=value"
            }
            dict set parameters [string tolower $key] $value
        }
        foreach key {w l ng m} {
            if {![dict exists $parameters $key]} {
                abort "$path:$number: $device has no $key"
            }
        }
        foreach key {ng m} {
            if {[dict get $parameters $key] ne "1"} {
                abort "$path:$number: $device $key=[dict get $parameters $key], expected 1"
            }
        }

        # Check the width against the template's device bands and the grid
        lassign [dict get $width_limits $model] narrowest widest
        set width [length_um $path $number w [dict get $parameters w]]
        set steps [expr {$width / 0.005}]
        if {abs($steps - round($steps)) > 1e-6} {
            abort "$path:$number: $device w=[dict get $parameters w] is off the 0.005 um grid"
        }
        if {$width < $narrowest - 1e-9 || $width > $widest + 1e-9} {
            abort "$path:$number: $device w=[dict get $parameters w] is outside $narrowest to $widest um for $model"
        }
        set gate_length [length_um $path $number l [dict get $parameters l]]
        if {abs($gate_length - $length) > 1e-9} {
            abort "$path:$number: $device l=[dict get $parameters l], expected ${length}u"
        }

        # Instantiate as a subckt call because the kit wraps its PSP models in subckts
        lappend body "X$text"
        incr devices
    }
    if {$state ne "done"} {
        abort "$path: no complete .subckt $name"
    }
    return [list [join $body \n] $devices]
}

# Load the cell under test
set netlist [file join cells $cell.spice]
lassign [read_cell $root $netlist $cell [dict get $cells $cell ports]] subckt device_count
say "schematic: $cell at $corner ($section, $vdd V, $temp C), $device_count devices from $netlist"
set polarity [expr {[dict exists $cells $cell polarity] ? [dict get $cells $cell polarity] : 0}]

# Start a fresh run folder
set top [file join $root build bench schematic ${cell}_$corner]
file delete -force $top
file mkdir $top

# Write and run decks
proc deck_header {title kit_reference} {
    global models section temp kit_cells subckt
    set text "* $title\n"
    append text ".lib $models $section\n"
    if {$kit_reference} {
        append text ".include $kit_cells\n"
    }
    append text ".temp $temp\n\n"
    append text "$subckt\n\n"
    return $text
}

proc deck_footer {} {
    global osdi_files
    set text ".control\n"
    foreach path $osdi_files {
        append text "pre_osdi $path\n"
    }
    append text "set num_threads=1\n.endc\n.end\n"
    return $text
}

# Run one deck in its own folder and return the measures it printed
proc simulate {name deck} {
    global top env
    set folder [file join $top $name]
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $deck
    close $handle

    # Point HOME at the run folder so that no personal .spiceinit is read
    set saved_home [expr {[info exists env(HOME)] ? $env(HOME) : ""}]
    set env(HOME) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > ngspice.log 2> ngspice.err} message]
    cd $here
    if {$saved_home eq ""} {
        unset env(HOME)
    } else {
        set env(HOME) $saved_home
    }

    # Stop on any simulator failure
    set log [file join $folder ngspice.log]
    if {$status} {
        abort "ngspice failed in $folder ($message), see ngspice.log and ngspice.err"
    }
    if {[catch {ngspice_measures $log} values]} {
        abort $values
    }
    return $values
}

# Fetch a measure that must exist whatever the logic does
proc required {values key name} {
    global top
    if {![dict exists $values $key]} {
        abort "measure $key failed in [file join $top $name]"
    }
    return [dict get $values $key]
}

proc logic_ok {voltage expected} {
    global vdd
    return [expr {abs($voltage - $expected * $vdd) <= 0.1 * $vdd}]
}

# Write a PWL source from an initial level and {start value} changes, each with the input ramp
# Sources that step NODES through STATES, one state every HOLD seconds,
# each input level passed through CONVERT when one is given
proc state_sources {nodes states hold {convert ""}} {
    set text ""
    foreach node $nodes index [lsearch -all $nodes *] {
        set changes {}
        foreach state $states k [lsearch -all $states *] {
            set value [lindex $state $index]
            if {$convert ne ""} {
                set value [$convert $value]
            }
            lappend changes [list [expr {$k * $hold}] $value]
        }
        append text [ramp_source $node [lindex $changes 0 1] $changes]
    }
    return $text
}

proc ramp_source {node initial changes} {
    global vdd input_ramp
    set previous $initial
    set points [list 0 [expr {$initial * $vdd}]]
    foreach change $changes {
        lassign $change start value
        if {$value == $previous} {
            continue
        }
        lappend points [number $start] [expr {$previous * $vdd}] \
            [number [expr {$start + $input_ramp}]] [expr {$value * $vdd}]
        set previous $value
    }
    return "v$node $node 0 pwl([join $points { }])\n"
}

proc rail_node {value} {
    return [lindex {0 high} $value]
}

# Measure each input's charge over one swing each way, divided by the swing
proc input_capacitance {name title cases load} {
    global vdd
    set first 0.2e-9
    set second 1.2e-9
    set stop 2.2e-9

    # Place one copy of the cell for each case, with its own input source starting at the given level
    set deck [deck_header $title 0]
    append deck "vdd vdd 0 $vdd\nvhigh high 0 $vdd\n"
    set k 0
    foreach case $cases {
        lassign $case label instance start
        append deck [ramp_source in$k $start [list [list $first [expr {1 - $start}]] [list $second $start]]]
        append deck "x$k [string map [list IN in$k OUT out$k] $instance]\n"
        append deck "cout$k out$k 0 $load\n"
        append deck ".meas tran qa_$k integ i(vin$k) from=[number [expr {$first - 10e-12}]]\
            to=[number [expr {$second - 10e-12}]]\n"
        append deck ".meas tran qb_$k integ i(vin$k) from=[number [expr {$second - 10e-12}]] to=[number $stop]\n"
        incr k
    }
    append deck "\n.tran 1p [number $stop] 0 2p\n\n[deck_footer]"
    set values [simulate $name $deck]

    # Report each case and the least of them, the load that the input is sure to present
    set least {}
    set k 0
    foreach case $cases {
        lassign $case label instance start
        set charges [list [required $values qa_$k $name] [required $values qb_$k $name]]
        if {$start} {
            lassign $charges falling rising
        } else {
            lassign $charges rising falling
        }

        # The source delivers the rising edge's charge, so its current is negative there
        set rising [expr {-$rising / $vdd}]
        set falling [expr {$falling / $vdd}]
        set verdict [expr {$rising > 0 && $falling > 0 ? "" : "FAIL"}]
        row "Cin $label, rise/fall" "[femto $rising]/[femto $falling]" fF $verdict
        foreach capacitance [list $rising $falling] {
            if {$least eq "" || $capacitance < $least} {
                set least $capacitance
            }
        }
        incr k
    }
    row "  least Cin of these cases" [femto $least] fF ""
}

# Test a combinational cell beside its kit counterpart
proc run_gate {} {
    global vdd half gate_load input_ramp gate_hold cell gates
    set inputs [dict get $gates $cell inputs]
    set function [dict get $gates $cell function]
    set kit [dict get $gates $cell kit]
    set states [dict get $gates $cell states]
    set count [llength $states]
    set stop [expr {$count * $gate_hold}]
    set nodes [string tolower $inputs]

    # Build input waveforms
    set sources [state_sources $nodes $states $gate_hold]

    # Place the cell and the kit's cell on the same inputs
    set kit_nodes [lmap port [dict get $gates $cell kit_ports] {
        expr {$port eq "Y" ? "yref" : [string tolower $port]}
    }]
    set deck [deck_header "$cell logic and delay" 1]
    append deck "vdd vdd 0 $vdd\n"
    append deck $sources
    append deck "xdut [join $nodes] y vdd 0 vdd 0 $cell\n"
    append deck "xref [join $kit_nodes] vdd 0 $kit\n"
    append deck "cy y 0 $gate_load\ncref yref 0 $gate_load\n\n"
    append deck ".tran 1p [number $stop] 0 2p\n"

    # Add settle and delay measures
    set arcs {}
    for {set k 0} {$k < $count} {incr k} {
        set at [number [expr {($k + 1) * $gate_hold - 20e-12}]]
        append deck ".meas tran y_$k find v(y) at=$at\n"
        append deck ".meas tran yref_$k find v(yref) at=$at\n"
        if {$k == 0} {
            continue
        }
        set before [lindex $states [expr {$k - 1}]]
        set after [lindex $states $k]
        set changed [lsearch -all -not -exact [lmap old $before new $after {expr {$old == $new}}] 1]
        if {[llength $changed] != 1} {
            abort "$cell state $k changes [llength $changed] inputs, expected one"
        }
        set output_before [apply $function {*}$before]
        set output_after [apply $function {*}$after]
        if {$output_before == $output_after} {
            continue
        }
        set index [lindex $changed 0]
        set input [lindex $nodes $index]
        set edge [expr {[lindex $after $index] ? "rise" : "fall"}]
        set others {}
        foreach name $inputs value $after {
            if {$name ne [lindex $inputs $index]} {
                lappend others $name=$value
            }
        }
        set output [expr {$output_after ? "rise" : "fall"}]
        set from [number [expr {$k * $gate_hold - 10e-12}]]
        foreach probe {y yref} {
            append deck ".meas tran d${probe}_$k trig v($input) val=$half td=$from $edge=1\
                targ v($probe) val=$half td=$from $output=1\n"
            append deck ".meas tran s${probe}_$k trig v($probe) val=[expr {$output eq "rise" ? 0.1 : 0.9} * $vdd] td=$from $output=1\
                targ v($probe) val=[expr {$output eq "rise" ? 0.9 : 0.1} * $vdd] td=$from $output=1\n"
        }
        lappend arcs [list $k [lindex $inputs $index] "[lindex $inputs $index] $edge, [join $others { }], Y $output"]
    }
    append deck "\n[deck_footer]"

    say "  logic and delay run, [format %g [expr {$gate_load * 1e15}]] fF load, [format %g [expr {$input_ramp * 1e12}]] ps input ramps, $count states"
    set values [simulate logic $deck]

    # Check every state
    set good 0
    set good_ref 0
    for {set k 0} {$k < $count} {incr k} {
        set state [lindex $states $k]
        set expected [apply $function {*}$state]
        if {[logic_ok [required $values y_$k logic] $expected]} {
            incr good
        } else {
            set names [join [lmap name $inputs value $state {string cat $name = $value}] { }]
            say "    $names: Y=[format %.3f [dict get $values y_$k]] V, expected $expected"
        }
        if {[logic_ok [required $values yref_$k logic] $expected]} {
            incr good_ref
        }
    }
    row "logic states, Y within 10 % of rail" $good/$count "" [expr {$good == $count ? "pass" : "FAIL"}]
    row "logic states, $kit" $good_ref/$count "" [expr {$good_ref == $count ? "pass" : "FAIL"}]

    # Report arcs
    set worst {}
    set worst_ref {}
    foreach arc $arcs {
        lassign $arc k input label
        set missing {}
        foreach key [list dy_$k sy_$k dyref_$k syref_$k] {
            if {![dict exists $values $key]} {
                lappend missing $key
            }
        }
        if {[llength $missing]} {
            row "tpd $label" "no [join $missing {, }]" "" FAIL
            continue
        }
        set delay [dict get $values dy_$k]
        set delay_ref [dict get $values dyref_$k]

        # Reject a crossing found in a later state
        if {$delay >= $gate_hold || $delay_ref >= $gate_hold} {
            row "tpd $label" "[ps $delay] ps" "" "FAIL (kit [ps $delay_ref] ps)"
            continue
        }
        foreach key [list $input all] {
            if {![dict exists $worst $key] || $delay > [dict get $worst $key]} {
                dict set worst $key $delay
            }
            if {![dict exists $worst_ref $key] || $delay_ref > [dict get $worst_ref $key]} {
                dict set worst_ref $key $delay_ref
            }
        }
        row "tpd $label" [ps $delay] ps "kit [ps $delay_ref]"
        row "  slew 10-90 %" [ps [dict get $values sy_$k]] ps "kit [ps [dict get $values syref_$k]]"
    }

    # Report the worst arc from each input and overall
    foreach key [list {*}$inputs all] {
        set label [expr {$key eq "all" ? "worst tpd" : "worst tpd from $key"}]
        if {![dict exists $worst $key]} {
            row $label none "" FAIL
            continue
        }
        row $label [ps [dict get $worst $key]] ps "kit [ps [dict get $worst_ref $key]]"
    }
}

# Test the NMOS-like latches

# Map a level of the n-latch form onto the cell, because the p-latch is its exact dual
proc level {logical} {
    global polarity
    return [expr {$logical ^ $polarity}]
}

proc nand {a b} {
    return [expr {($a && $b) ? 0 : 1}]
}

proc edge_word {value} {
    return [expr {$value ? "rise" : "fall"}]
}

proc inputs_label {a b} {
    return "A=[level $a] B=[level $b]"
}

# Hold the latch transparent and step the inputs through every state
proc latch_transparent {} {
    global vdd half latch_load latch_hold cell
    set states {{0 0} {0 1} {1 1} {1 0} {1 1} {0 1}}
    set count [llength $states]
    set stop [expr {$count * $latch_hold}]

    # Build input waveforms and keep CLK at its transparent level
    set deck [deck_header "$cell transparent phase" 0]
    append deck "vdd vdd 0 $vdd\n"
    append deck [state_sources {a b} $states $latch_hold level]
    append deck "vclk clk 0 [expr {[level 1] * $vdd}]\n"
    append deck "xdut a b clk q vdd 0 vdd 0 $cell\n"
    append deck "cq q 0 $latch_load\n\n"
    append deck ".tran 1p [number $stop] 0 2p\n"

    # Add level, supply current and delay measures
    set arcs {}
    for {set k 0} {$k < $count} {incr k} {
        set at [number [expr {($k + 1) * $latch_hold - 20e-12}]]
        append deck ".meas tran q_$k find v(q) at=$at\n"
        append deck ".meas tran i_$k find i(vdd) at=$at\n"
        if {$k == 0} {
            continue
        }
        lassign [lindex $states [expr {$k - 1}]] a0 b0
        lassign [lindex $states $k] a1 b1
        if {[nand $a0 $b0] == [nand $a1 $b1]} {
            continue
        }
        if {$a0 != $a1} {
            set input a
            set edge [edge_word [level $a1]]
            set other "B=[level $b1]"
        } else {
            set input b
            set edge [edge_word [level $b1]]
            set other "A=[level $a1]"
        }
        set output [edge_word [level [nand $a1 $b1]]]
        set from [number [expr {$k * $latch_hold - 10e-12}]]
        append deck ".meas tran d_$k trig v($input) val=$half td=$from $edge=1\
            targ v(q) val=$half td=$from $output=1\n"
        lappend arcs [list $k $output "[string toupper $input] $edge, $other, Q $output"]
    }
    append deck "\n[deck_footer]"

    say "  transparent run, CLK=[level 1], [format %g [expr {$latch_load * 1e15}]] fF load, $count input states"
    set values [simulate transparent $deck]

    # Keep the worst level and the largest current of each state
    set levels {}
    set currents {}
    for {set k 0} {$k < $count} {incr k} {
        set state [lindex $states $k]
        set voltage [required $values q_$k transparent]
        set current [expr {-[required $values i_$k transparent]}]
        if {[level [nand {*}$state]]} {
            set worse [expr {[dict exists $levels $state] ? min($voltage, [dict get $levels $state]) : $voltage}]
        } else {
            set worse [expr {[dict exists $levels $state] ? max($voltage, [dict get $levels $state]) : $voltage}]
        }
        dict set levels $state $worse
        dict set currents $state [expr {[dict exists $currents $state] ? max($current, [dict get $currents $state]) : $current}]
    }

    # Report each state, the ratioed ones with their supply current
    set lowest_high {}
    set highest_low {}
    dict for {state voltage} $levels {
        lassign $state a b
        set expected [level [nand $a $b]]
        set ratioed [nand $a $b]
        set label "Q, [inputs_label $a $b][expr {$ratioed ? " (ratioed)" : ""}]"
        row $label [format %.3f [expr {$voltage / $vdd}]] VDD ""
        if {$ratioed} {
            row "  static supply current" [format %.1f [expr {[dict get $currents $state] * 1e6}]] uA ""
        }
        if {$expected && ($lowest_high eq "" || $voltage < [lindex $lowest_high 0])} {
            set lowest_high [list $voltage [inputs_label $a $b]]
        }
        if {!$expected && ($highest_low eq "" || $voltage > [lindex $highest_low 0])} {
            set highest_low [list $voltage [inputs_label $a $b]]
        }
    }

    # Judge the swing, which contains the ratioed level
    foreach {name extreme expected} [list "highest low level" $highest_low 0 "lowest high level" $lowest_high 1] {
        lassign $extreme voltage label
        row "$name of Q ($label)" [format %.3f [expr {$voltage / $vdd}]] VDD \
            [expr {[logic_ok $voltage $expected] ? "pass" : "FAIL"}]
    }

    # Report data-to-Q arcs
    set worst {}
    foreach arc $arcs {
        lassign $arc k output label
        if {![dict exists $values d_$k]} {
            row "tpd $label" "no d_$k" "" FAIL
            continue
        }
        set delay [dict get $values d_$k]
        if {$delay >= $latch_hold} {
            row "tpd $label" "[ps $delay] ps" "" FAIL
            continue
        }
        if {![dict exists $worst $output] || $delay > [dict get $worst $output]} {
            dict set worst $output $delay
        }
        row "tpd $label" [ps $delay] ps ""
    }
    foreach output {rise fall} {
        if {![dict exists $worst $output]} {
            row "worst data-to-Q, Q $output" none "" FAIL
            continue
        }
        row "worst data-to-Q, Q $output" [ps [dict get $worst $output]] ps ""
    }
}

# Clock the latch, closing it with inputs that move the allowed way and then the wrong way
proc latch_clocked {} {
    global corners corner vdd half latch_load input_ramp cell
    set period [expr {1.0 / [dict get $corners $corner clock]}]
    set ramp [expr {0.1 * $period}]
    set cycles 7
    set stop [expr {($cycles + 1) * $period}]

    # List input changes in the n-latch form as {cycle phase input value}, each at mid-phase
    set initial {0 1}
    set changes {
        {1 hold 0 1}
        {3 transparent 1 0} {3 hold 1 1}
        {4 hold 0 0}
        {5 transparent 0 1} {5 hold 1 0}
        {6 transparent 0 0} {6 hold 0 1} {6 hold 1 1}
    }

    # Work out Q in each cycle
    set inputs $initial
    set held [nand {*}$initial]
    set plan {}
    set events {{} {}}
    for {set k 1} {$k <= $cycles} {incr k} {
        set clocked [expr {[nand {*}$inputs] != $held}]
        set moves {}
        set wrong 0
        foreach phase {transparent hold} {
            foreach change [lsearch -all -inline -index 1 $changes $phase] {
                lassign $change cycle - index value
                if {$cycle != $k} {
                    continue
                }
                set offset [expr {$phase eq "transparent" ? 0.25 : 0.75}]
                set start [expr {($k + $offset) * $period - $input_ramp / 2}]
                lset events $index [list {*}[lindex $events $index] [list $start [level $value]]]
                lset inputs $index $value
                if {$phase eq "hold"} {
                    lappend moves "[lindex {A B} $index] [expr {[level $value] ? "rises" : "falls"}]"
                    if {!$value} {
                        set wrong 1
                    }
                }
            }
            if {$phase eq "transparent"} {
                set output [nand {*}$inputs]
            }
        }
        lappend plan [list $k $clocked $output $moves $wrong]

        # A wrong-way input turns a PMOS on in the n-latch form and pulls a held 0 up
        set held [expr {$wrong ? 1 : $output}]
    }

    # Place the latch on the bench's clock
    set deck [deck_header "$cell clocked at [format %.3f [expr {1e-9 / $period}]] GHz" 0]
    append deck "vdd vdd 0 $vdd\n"
    append deck "vclk clk 0 pulse([expr {[level 0] * $vdd}] [expr {[level 1] * $vdd}]\
        [number [expr {$period - $ramp / 2}]] [number $ramp] [number $ramp]\
        [number [expr {0.5 * $period - $ramp}]] [number $period])\n"
    foreach index {0 1} node {a b} {
        append deck [ramp_source $node [level [lindex $initial $index]] [lindex $events $index]]
    }
    append deck "xdut a b clk q vdd 0 vdd 0 $cell\n"
    append deck "cq q 0 $latch_load\n\n"
    append deck ".tran [number [expr {$period / 1000}]] [number $stop] 0 [number [expr {$period / 200}]]\n"

    # Add clock-to-Q and hold-window measures
    foreach entry $plan {
        lassign $entry k clocked output
        set edge [expr {$k * $period - $ramp / 2}]
        if {$clocked} {
            append deck ".meas tran c_$k trig v(clk) val=$half td=[number $edge] [edge_word [level 1]]=1\
                targ v(q) val=$half td=[number $edge] [edge_word [level $output]]=1\n"
        }
        set from [number [expr {($k + 0.5) * $period + $ramp / 2}]]
        set to [number [expr {($k + 1) * $period - $ramp / 2}]]
        append deck ".meas tran hmax_$k max v(q) from=$from to=$to\n"
        append deck ".meas tran hmin_$k min v(q) from=$from to=$to\n"
    }
    append deck "\n[deck_footer]"

    say "  clocked run at [format %.3f [expr {1e-9 / $period}]] GHz, $cycles cycles, inputs change mid-phase"
    set values [simulate clocked $deck]

    # Report clock-to-Q
    set worst {}
    foreach entry $plan {
        lassign $entry k clocked output
        if {!$clocked} {
            continue
        }
        set direction [edge_word [level $output]]
        if {![dict exists $values c_$k] || [dict get $values c_$k] >= 0.5 * $period} {
            row "CLK-to-Q at edge $k, Q $direction" [expr {[dict exists $values c_$k] ? "[ps [dict get $values c_$k]] ps" : "failed"}] "" FAIL
            continue
        }
        if {$worst eq "" || [dict get $values c_$k] > [lindex $worst 0]} {
            set worst [list [dict get $values c_$k] $direction]
        }
    }
    if {$worst eq ""} {
        row "CLK-to-Q" none "" FAIL
    } else {
        row "CLK-to-Q, Q [lindex $worst 1] (worst edge)" [ps [lindex $worst 0]] ps ""
    }

    # Judge each hold phase by how far Q moves toward the other rail
    foreach entry $plan {
        lassign $entry k clocked output moves wrong
        if {[level $output]} {
            set share [expr {100.0 * ($vdd - [required $values hmin_$k clocked]) / $vdd}]
        } else {
            set share [expr {100.0 * [required $values hmax_$k clocked] / $vdd}]
        }
        set label "hold $k, Q=[level $output], [expr {[llength $moves] ? [join $moves { and }] : "inputs steady"}]"
        if {$wrong} {
            row "$label (wrong way)" [format %.1f $share] "% VDD" [expr {$share > 10.0 ? "disturbed" : "FAIL"}]
        } else {
            row $label [format %.1f $share] "% VDD" [expr {$share <= 10.0 ? "pass" : "FAIL"}]
        }
    }
}

proc run_latch {} {
    global cell latch_load
    latch_transparent
    latch_clocked

    # Measure the data inputs' capacitance with Q moving, with Q held and with the latch closed
    set cases {}
    foreach input {A B} {
        foreach {clock other} {1 1 1 0 0 1} {
            set rail [rail_node [level $other]]
            set nodes [expr {$input eq "A" ? "IN $rail" : "$rail IN"}]
            set other_name [expr {$input eq "A" ? "B" : "A"}]
            lappend cases [list "$input, CLK=[level $clock] $other_name=[level $other]" \
                "$nodes [rail_node [level $clock]] OUT vdd 0 vdd 0 $cell" [level 0]]
        }
    }
    say "  input capacitance run, [llength $cases] cases"
    input_capacitance capacitance "$cell input capacitance" $cases $latch_load
}

# Test the register

# Write one register deck: edges at (k+1)*period, D changes given as {time value} at their 50 % points
proc register_deck {title period initial changes edges expected with_kit data_ramp} {
    global vdd half register_load cell
    set ramp [expr {0.1 * $period}]
    set stop [expr {($edges + 1) * $period}]

    # Build the D waveform
    set points [list 0 [expr {$initial * $vdd}]]
    set previous $initial
    foreach change $changes {
        lassign $change time value
        if {$value == $previous} {
            continue
        }
        lappend points [number [expr {$time - $data_ramp / 2}]] [expr {$previous * $vdd}] \
            [number [expr {$time + $data_ramp / 2}]] [expr {$value * $vdd}]
        set previous $value
    }

    # Place the register and optionally the kit's flip-flop
    set deck [deck_header $title $with_kit]
    append deck "vdd vdd 0 $vdd\n"
    append deck "vclk clk 0 pulse(0 $vdd [number [expr {$period - $ramp / 2}]] [number $ramp] [number $ramp]\
        [number [expr {0.5 * $period - $ramp}]] [number $period])\n"
    append deck "vd d 0 pwl([join $points { }])\n"
    append deck "xdut d clk q vdd 0 vdd 0 $cell\n"
    append deck "cq q 0 $register_load\n"
    if {$with_kit} {
        append deck "xref qref qnref clk d vdd vdd 0 sg13g2_dfrbp_1\n"
        append deck "cref qref 0 $register_load\n"
    }
    append deck "\n.tran [number [expr {$period / 1000}]] [number $stop] 0 [number [expr {$period / 200}]]\n"

    # Add sample, clock-to-Q and glitch measures for each edge
    set probes [expr {$with_kit ? {q qref} : {q}}]
    for {set k 0} {$k < $edges} {incr k} {
        set edge [expr {($k + 1) * $period}]
        foreach probe $probes {
            append deck ".meas tran ${probe}_$k find v($probe) at=[number [expr {$edge + 0.9 * $period}]]\n"
            if {$k == 0} {
                continue
            }
            set before [lindex $expected [expr {$k - 1}]]
            set after [lindex $expected $k]
            set from [number [expr {$edge - $ramp / 2}]]
            if {$before != $after} {
                set direction [expr {$after ? "rise" : "fall"}]
                append deck ".meas tran t${probe}_$k trig v(clk) val=$half td=$from rise=1\
                    targ v($probe) val=$half td=$from $direction=1\n"
            } else {
                set extreme [expr {$after ? "min" : "max"}]
                append deck ".meas tran g${probe}_$k $extreme v($probe) from=$from\
                    to=[number [expr {$edge + 0.9 * $period}]]\n"
            }
        }
    }
    append deck "\n[deck_footer]"
    return $deck
}

# Simulate a bit sequence at one clock and count the edges whose Q is right
proc register_sequence {name period bits with_kit} {
    set changes {}
    set k 0
    foreach bit $bits {
        lappend changes [list [expr {($k + 1) * $period - 0.25 * $period}] $bit]
        incr k
    }
    set initial [expr {1 - [lindex $bits 0]}]
    set deck [register_deck "register sequence at [format %.3f [expr {1e-9 / $period}]] GHz" \
        $period $initial $changes [llength $bits] $bits $with_kit [expr {0.1 * $period}]]
    set values [simulate $name $deck]

    set probes [expr {$with_kit ? {q qref} : {q}}]
    set result {}
    foreach probe $probes {
        set good 0
        set k 0
        foreach bit $bits {
            if {[logic_ok [required $values ${probe}_$k $name] $bit]} {
                incr good
            }
            incr k
        }
        dict set result $probe $good
    }
    return [list $result $values]
}

# Capture one D edge with D at setup time before the clock, return {status clock_to_q}
proc setup_point {name period direction setup} {
    global input_ramp
    set old [expr {$direction eq "rise" ? 0 : 1}]
    set new [expr {1 - $old}]
    set changes [list [list [expr {2 * $period - $setup}] $new]]
    set deck [register_deck "register setup, D $direction, [format %.1f [expr {$setup * 1e12}]] ps" \
        $period $old $changes 2 [list $old $new] 0 $input_ramp]
    set values [simulate $name $deck]
    set first [required $values q_0 $name]
    set second [required $values q_1 $name]
    # Report a run whose first edge went wrong apart from a late D
    if {![logic_ok $first $old]} {
        return [list start {}]
    }
    if {![logic_ok $second $new] || ![dict exists $values tq_1]} {
        return [list fail {}]
    }
    return [list pass [dict get $values tq_1]]
}

proc run_register {} {
    global corners corner register_bits setup_steps fmax_bounds fmax_steps vdd cell register_load

    set clock [dict get $corners $corner clock]
    set period [expr {1.0 / $clock}]
    set count [llength $register_bits]

    # Run the bit sequence at the corner clock
    say "  sequence run at [format %.3f [expr {$clock / 1e9}]] GHz, D $register_bits, 5 fF load"
    lassign [register_sequence sequence $period $register_bits 1] good values
    set verdict [expr {[dict get $good q] == $count ? "pass" : "FAIL"}]
    row "Q right after each rising edge" "[dict get $good q]/$count" "" $verdict
    set verdict [expr {[dict get $good qref] == $count ? "pass" : "FAIL"}]
    row "  sg13g2_dfrbp_1 in the same run" "[dict get $good qref]/$count" "" $verdict

    # Collect clock-to-Q and glitches
    set rise {}
    set fall {}
    set rise_ref {}
    set fall_ref {}
    set glitch 0.0
    for {set k 1} {$k < $count} {incr k} {
        set bit [lindex $register_bits $k]
        if {$bit == [lindex $register_bits [expr {$k - 1}]]} {
            set level [required $values gq_$k sequence]
            set glitch [expr {max($glitch, abs($level - $bit * $vdd))}]
            continue
        }
        foreach probe {q qref} {
            if {![dict exists $values t${probe}_$k]} {
                row "clock-to-Q at edge $k ($probe)" failed "" FAIL
                continue
            }
            set suffix [expr {$probe eq "q" ? "" : "_ref"}]
            lappend [expr {$bit ? "rise$suffix" : "fall$suffix"}] [dict get $values t${probe}_$k]
        }
    }
    foreach {label list list_ref} [list "clock-to-Q, Q rising" $rise $rise_ref "clock-to-Q, Q falling" $fall $fall_ref] {
        if {[llength $list] == 0 || [llength $list_ref] == 0} {
            row $label none "" FAIL
            continue
        }
        row $label [ps [tcl::mathfunc::max {*}$list]] ps "kit [ps [tcl::mathfunc::max {*}$list_ref]]"
    }
    set share [expr {100.0 * $glitch / $vdd}]
    row "Q glitch on held edges" [format %.1f $share] "% VDD" [expr {$share < 25.0 ? "pass" : "FAIL"}]

    # Search setup time for each D edge
    foreach direction {rise fall} {
        set high [expr {0.25 * $period}]
        set low [expr {-0.1 * $period}]
        say "  setup search, D $direction, $setup_steps steps between [ps $low] and [ps $high] ps"
        lassign [setup_point setup_${direction}_high $period $direction $high] status reference
        if {$status ne "pass"} {
            row "setup D $direction, bound [ps $high] ps" $status "" FAIL
            continue
        }
        lassign [setup_point setup_${direction}_low $period $direction $low] status delay
        if {$status eq "start" || ($status eq "pass" && $delay <= 1.1 * $reference)} {
            row "setup D $direction, bound [ps $low] ps" $status "" FAIL
            continue
        }
        set verdict pass
        for {set step 1} {$step <= $setup_steps} {incr step} {
            set middle [expr {($low + $high) / 2}]
            lassign [setup_point setup_${direction}_$step $period $direction $middle] status delay
            if {$status eq "start"} {
                set verdict FAIL
                break
            }
            set pass [expr {$status eq "pass" && $delay <= 1.1 * $reference}]
            say "    step $step: [ps $middle] ps [expr {$pass ? "pass" : "fail"}]"
            if {$pass} {
                set high $middle
            } else {
                set low $middle
            }
        }
        row "setup D $direction (clock-to-Q +10 %)" [ps $high] ps $verdict
    }

    # Measure the capacitance of D in both clock phases
    set cases {}
    foreach clock {0 1} {
        lappend cases [list "D, CLK=$clock" "IN [rail_node $clock] OUT vdd 0 vdd 0 $cell" 0]
    }
    say "  input capacitance run, [llength $cases] cases"
    input_capacitance capacitance "$cell input capacitance" $cases $register_load

    # Search maximum clock at tt only
    if {$corner ne "tt"} {
        return
    }
    lassign $fmax_bounds low high
    say "  maximum clock search, $fmax_steps steps between [expr {$low / 1e9}] and [expr {$high / 1e9}] GHz"
    foreach {bound expected} [list $low 1 $high 0] {
        set name fmax_[format %.0f [expr {$bound / 1e6}]]mhz
        lassign [register_sequence $name [expr {1.0 / $bound}] $register_bits 0] good
        set pass [expr {[dict get $good q] == $count}]
        say "    bound [format %.3f [expr {$bound / 1e9}]] GHz: [expr {$pass ? "pass" : "fail"}]"
        if {$pass != $expected} {
            row "maximum clock, bound [format %.3f [expr {$bound / 1e9}]] GHz" \
                [expr {$pass ? "passes" : "fails"}] "" FAIL
            return
        }
    }
    for {set step 1} {$step <= $fmax_steps} {incr step} {
        set middle [expr {($low + $high) / 2}]
        lassign [register_sequence fmax_step$step [expr {1.0 / $middle}] $register_bits 0] good
        set pass [expr {[dict get $good q] == $count}]
        say "    step $step: [format %.3f [expr {$middle / 1e9}]] GHz [expr {$pass ? "pass" : "fail"}]"
        if {$pass} {
            set low $middle
        } else {
            set high $middle
        }
    }
    row "maximum clock (D changes mid-low-phase)" [format %.2f [expr {$low / 1e9}]] GHz pass
}

# Run the tests
switch -- [dict get $cells $cell test] {
    gate {run_gate}
    register {run_register}
    latch {run_latch}
}

print_table "$cell at $corner ($section, $vdd V, $temp C), run folder [file join build bench schematic ${cell}_$corner]"
if {$failures} {
    say "schematic: $cell $corner FAIL ($failures failed checks)"
    exit 1
}
say "schematic: $cell $corner PASS"
