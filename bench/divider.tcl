#!/usr/bin/env tclsh
# Divider testbench

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
source [file join $root bench measures.tcl]

set corners {
    tt {section mos_tt vdd 1.2  temp 25  clock 1.0e9}
    ss {section mos_ss vdd 1.08 temp 125 clock 0.5e9}
}

# the divider's instances in the block; the enables are the nets on the S pins
# of the multiplexers that the divider drives, all but the registered LOAD
set part_patterns {ld_ff dv_* en_ff en?_ff}
set count_nets {dva dvb}
set load_net load_r
set cycles 16
set load_cycles 3
set wire_ff 10.0
set share 0.10

proc say {text} {
    puts "divider: $text"
    flush stdout
}

# Instances of the part, and every other instance with an input on a net that
# the part drives (these are the part's load and are driven by nothing else).
proc part_of {module cells patterns} {
    set part {}
    set driven {}
    foreach instance [dict get $module instances] {
        set name [dict get $instance name]
        set keep 0
        foreach pattern $patterns {
            if {[string match $pattern $name]} {set keep 1}
        }
        if {!$keep} continue
        lappend part $instance
        set outputs [dict get $cells [dict get $instance cell] outputs]
        dict for {pin net} [dict get $instance pins] {
            if {$pin in $outputs} {lappend driven $net}
        }
    }
    if {![llength $part]} {
        error "no instance matches [join $patterns {, }]"
    }
    set loads {}
    foreach instance [dict get $module instances] {
        if {$instance in $part} continue
        set inputs [dict get $cells [dict get $instance cell] inputs]
        dict for {pin net} [dict get $instance pins] {
            if {$pin in $inputs && $net in $driven} {
                lappend loads $instance
                break
            }
        }
    }
    return [list $part $loads $driven]
}

# Ports, inputs and outputs of every cell that the block uses.
proc cell_pins {root module} {
    set cells [dict create]
    foreach instance [dict get $module instances] {
        set cell [dict get $instance cell]
        if {[dict exists $cells $cell]} continue
        set netlist [::gusset::netlist_read [file join $root cells $cell.spice]]
        set derived [::gusset::cell_stages $netlist]
        dict set cells $cell [dict create ports [dict get $netlist ports] \
            inputs [dict get $derived inputs] outputs [dict get $derived outputs]]
    }
    return $cells
}

# One X line: nets of the part keep their names, a load's other pins sit on
# ground or on nets of their own.
proc instance_line {instance cells keep} {
    set cell [dict get $instance cell]
    set name [dict get $instance name]
    set pins [dict get $instance pins]
    set nodes {}
    foreach port [dict get $cells $cell ports] {
        switch -- $port {
            VDD - VNW {lappend nodes vdd; continue}
            VSS - VSUB {lappend nodes 0; continue}
        }
        set net [expr {[dict exists $pins $port] ? [dict get $pins $port] : ""}]
        if {$net eq "TIE_HI"} {
            lappend nodes vdd
        } elseif {$net eq "TIE_LO" || $net eq ""} {
            lappend nodes 0
        } elseif {$net in $keep || $net in {CLK LOAD}} {
            lappend nodes $net
        } elseif {$port in [dict get $cells $cell outputs]} {
            lappend nodes ${name}_$port
        } else {
            lappend nodes 0
        }
    }
    return "x$name [join $nodes { }] $cell"
}

# A cell's .subckt for ngspice; the kit's MOS devices are subcircuits.
proc cell_subckt {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^m} $line]} {
            lappend lines "X$line"
        } elseif {[regexp -nocase {^(\.subckt|\.ends|\+)} $line]} {
            lappend lines $line
        }
    }
    return "[join $lines \n]\n"
}

# Sample times: 5 % of the period before each rising edge k = 1 .. count.
proc sample_times {period count} {
    set times {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend times [expr {($k - 0.05) * $period}]
    }
    return $times
}

# Logic level of a sampled voltage, or X outside the rail bands.
proc level {voltage vdd share} {
    if {$voltage <= $share * $vdd} {return 0}
    if {$voltage >= (1.0 - $share) * $vdd} {return 1}
    return X
}

# Judge the sampled levels: every level valid, a and b a Johnson count after
# LOAD, and every slice enable low in exactly one cycle of four, all alike.
# LEVELS is a dict net -> list of levels by cycle; FIRST is the first cycle
# after LOAD that is judged. Returns a list of problems.
proc judge {levels first enables} {
    set problems {}
    dict for {net values} $levels {
        set cycle 0
        foreach value $values {
            incr cycle
            if {$cycle >= $first && $value eq "X"} {
                lappend problems "$net is between the rail bands at edge $cycle"
            }
        }
    }
    if {[llength $problems]} {return $problems}
    foreach net [concat dva dvb $enables] {
        if {![dict exists $levels $net]} {lappend problems "no samples of $net"}
    }
    if {[llength $problems]} {return $problems}

    set a [lrange [dict get $levels dva] $first-1 end]
    set b [lrange [dict get $levels dvb] $first-1 end]
    for {set k 1} {$k < [llength $a]} {incr k} {
        if {[lindex $b $k] != [lindex $a $k-1] || [lindex $a $k] == [lindex $b $k-1]} {
            lappend problems "a and b are no Johnson count at edge [expr {$first + $k}]"
            break
        }
    }
    set reference [lrange [dict get $levels [lindex $enables 0]] $first-1 end]
    foreach net $enables {
        if {[lrange [dict get $levels $net] $first-1 end] ne $reference} {
            lappend problems "$net differs from [lindex $enables 0]"
        }
    }
    set count [llength $reference]
    for {set k 0} {$k + 4 <= $count} {incr k 4} {
        set lows [llength [lsearch -all [lrange $reference $k $k+3] 0]]
        if {$lows != 1} {
            lappend problems "[lindex $enables 0] is low in $lows of edges [expr {$first + $k}] to [expr {$first + $k + 3}]"
        }
    }
    for {set k 4} {$k < $count} {incr k} {
        if {[lindex $reference $k] != [lindex $reference $k-4]} {
            lappend problems "[lindex $enables 0] does not repeat every four edges"
            break
        }
    }
    return $problems
}

proc main {argv} {
    global root corners part_patterns count_nets load_net cycles load_cycles wire_ff share env
    if {[llength $argv] ni {1 2} || ![dict exists $corners [lindex $argv 0]]} {
        error "usage: tclsh bench/divider.tcl tt|ss ?BLOCK?"
    }
    lassign $argv corner block
    if {$block eq ""} {set block [file join $root blocks prbs7_ser4.v]}
    dict with corners $corner {}
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    if {[auto_execok ngspice] eq ""} {error "ngspice not found on PATH"}
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    set models [file join $kit libs.tech ngspice models cornerMOSlv.lib]
    set osdi [list [file join $kit libs.tech ngspice osdi psp103.osdi] \
        [file join $kit libs.tech ngspice osdi psp103_nqs.osdi]]
    foreach path [list $models {*}$osdi] {
        if {![file readable $path]} {error "kit file missing: $path"}
    }

    # read the block and its cells
    package require gusset
    gusset rules load $kit
    set module [::gusset::verilog_read $block]
    set cells [cell_pins $root $module]
    lassign [part_of $module $cells $part_patterns] part loads driven
    set enables {}
    foreach instance $loads {
        set pins [dict get $instance pins]
        if {![dict exists $pins S]} continue
        set net [dict get $pins S]
        if {$net in $driven && $net ne $load_net && $net ni $enables} {lappend enables $net}
    }
    if {![llength $enables]} {error "no multiplexer select is driven by the divider"}
    set judged [concat $count_nets $enables]
    say "$corner ($section, $vdd V, $temp C, [expr {$clock / 1e9}] GHz): [llength $part] instances, [llength $loads] loads, $wire_ff fF on each driven net"

    # write the deck
    set period [expr {1.0 / $clock}]
    set edge [expr {0.1 * $period}]
    set stop [expr {($cycles + 0.5) * $period}]
    set deck "* divider of [dict get $module module] at $corner\n.lib $models $section\n.temp $temp\n"
    foreach cell [dict keys $cells] {
        append deck [cell_subckt [file join $root cells $cell.spice]]
    }
    append deck "\nvdd vdd 0 $vdd\n"
    # rising edges start at whole periods, falling edges at half periods
    append deck "vclk CLK 0 pulse(0 $vdd 0 $edge $edge [expr {$period / 2 - $edge}] $period)\n"
    set release [expr {($load_cycles + 0.5) * $period}]
    append deck "vload LOAD 0 pwl(0 $vdd $release $vdd [expr {$release + $edge}] 0)\n"
    foreach instance [concat $part $loads] {
        append deck "[instance_line $instance $cells $driven]\n"
    }
    foreach net $driven {
        append deck "cwire_$net $net 0 ${wire_ff}f\n"
    }
    set times [sample_times $period $cycles]
    append deck "\n.tran [expr {$period / 200}] $stop\n"
    foreach net $judged {
        set k 0
        foreach time $times {
            incr k
            append deck ".meas tran ${net}_$k find v($net) at=$time\n"
        }
    }
    append deck ".control\n"
    foreach path $osdi {append deck "pre_osdi $path\n"}
    append deck "set num_threads=1\n.endc\n.end\n"

    # run it in a folder of its own
    if {$block eq [file join $root blocks prbs7_ser4.v]} {
        set folder [file join $root build bench divider $corner]
    } else {
        set folder [file join [file dirname $block] divider_$corner]
    }
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set env(HOME) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > ngspice.log 2> ngspice.err} message]
    cd $here
    if {$status} {error "ngspice failed in $folder: $message"}
    set measures [ngspice_measures [file join $folder ngspice.log] 1]

    # sample levels, edge by edge
    set levels [dict create]
    foreach net $judged {
        set values {}
        for {set k 1} {$k <= $cycles} {incr k} {
            if {![dict exists $measures ${net}_$k]} {error "measure ${net}_$k is missing"}
            lappend values [level [dict get $measures ${net}_$k] $vdd $share]
        }
        dict set levels $net $values
        say [format "%-4s %s" $net [join $values {}]]
    }
    set first [expr {$load_cycles + 4}]
    set problems [judge $levels $first $enables]
    foreach problem $problems {say "FAIL $problem"}
    if {[llength $problems]} {return 1}
    say "PASS $corner: valid levels from edge $first, a and b count, [join $enables {, }] low once in four edges"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} status]} {
        puts stderr "divider: $status"
        exit 1
    }
    exit $status
}
