# netlist reader tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require gusset
gusset rules load [file join $env(PDK_ROOT) ihp-sg13g2]

set cases tests/cases/netlist

# helpers

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# line number of the first line of PATH containing TEXT
proc lineof {path text} {
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string first $text $line] >= 0} {
            return $number
        }
    }
    error "test setup: \"$text\" not in $path"
}

proc last_line {path} {
    return [llength [split [string trimright [slurp $path] \n] \n]]
}

proc read_error {path} {
    if {![catch {::gusset::netlist_read $path} message]} {
        return "no error"
    }
    return $message
}

# VALUE as a whole token of MESSAGE
proc has_token {message value} {
    set quoted [string map {. \\. + \\+ * \\* ? \\? ( \\( ) \\) [ \\[ ] \\] \\ \\\\} $value]
    return [regexp -- "(^|\[^A-Za-z0-9_.\])${quoted}(\[^A-Za-z0-9_.\]|\$)" $message]
}

# "ok" if MESSAGE names PATH:LINE (any line of LINES) and VALUE, else MESSAGE
proc names {message path lines value} {
    set where 0
    foreach line $lines {
        set start [string first "$path:$line" $message]
        set next [string index $message [expr {$start + [string length "$path:$line"]}]]
        if {$start >= 0 && ![string is digit -strict $next]} {set where 1}
    }
    if {$where && [has_token $message $value]} {
        return ok
    }
    return $message
}

# "ok" if MESSAGE names PATH and contains WORD, else MESSAGE
proc names_file {message path word} {
    if {[string first $path $message] >= 0 && [has_token $message $word]} {
        return ok
    }
    return $message
}

proc device_names {netlist} {
    return [lmap device [dict get $netlist devices] {dict get $device name}]
}

# stock cells

test netlist-1.1 {register: cell name, ports and device count} {
    set netlist [::gusset::netlist_read cells/gs_dfftspc_r_x1.spice]
    list [dict get $netlist cell] [dict get $netlist ports] [llength [dict get $netlist devices]]
} {gs_dfftspc_r_x1 {D CLK Q VDD VSS VNW VSUB} 11}

test netlist-1.2 {register: clock, dynamic nodes and stage annotations} {
    set notes [dict get [::gusset::netlist_read cells/gs_dfftspc_r_x1.spice] notes]
    list [dict get $notes clock] [dict get $notes dynamic] [llength [dict get $notes stages]] \
        [lmap stage [dict get $notes stages] {lindex $stage 1}] [dict get $notes outputs]
} {CLK {X Y QB} 4 {p-latch n-dynamic n-latch static-inverting} {{Q static}}}

test netlist-1.3 {register: device fields of MN2} {
    set netlist [::gusset::netlist_read cells/gs_dfftspc_r_x1.spice]
    set device [lindex [dict get $netlist devices] [lsearch [device_names $netlist] MN2]]
    dict with device {
        list $type $d $g $s $b $w $l $nf $m $where
    }
} [list n Y X Y_PD VSUB 0.8 0.13 1 1 cells/gs_dfftspc_r_x1.spice:[lineof cells/gs_dfftspc_r_x1.spice {MN2 }]]

test netlist-1.4 {XOR: ports, ten devices, two stages and no clock} {
    set netlist [::gusset::netlist_read cells/gs_xor2_x1.spice]
    set notes [dict get $netlist notes]
    list [dict get $netlist cell] [dict get $netlist ports] [llength [dict get $netlist devices]] \
        [dict get $notes clock] [dict get $notes dynamic] [lmap stage [dict get $notes stages] {lindex $stage 0}]
} {gs_xor2_x1 {A B Y VDD VSS VNW VSUB} 10 {} {} {nor aoi}}

test netlist-1.5 {XOR: device types and widths in netlist order} {
    set netlist [::gusset::netlist_read cells/gs_xor2_x1.spice]
    lmap device [dict get $netlist devices] {list [dict get $device type] [dict get $device w]}
} {{p 1.0} {p 1.0} {n 0.7} {n 0.7} {p 1.15} {p 1.15} {p 1.15} {n 0.7} {n 0.7} {n 0.7}}

test netlist-1.6 {a width of exactly Act_a (0.15u) is read} {
    set netlist [::gusset::netlist_read $cases/act_a.spice]
    dict get [lindex [dict get $netlist devices] 0] w
} 0.15

# bad netlists

test netlist-2.1 {another model (sg13_hv_nmos) aborts naming file, line and model} {
    set path $cases/hv_model.spice
    names [read_error $path] $path [lineof $path sg13_hv_nmos] sg13_hv_nmos
} ok

test netlist-2.2 {an NMOS bulk of VSS aborts naming file, line and bulk} {
    set path $cases/bulk_vss.spice
    names [read_error $path] $path [lineof $path "VSS VSS"] VSS
} ok

test netlist-2.3 {w=0.1u (under Act_a 0.15) aborts naming file, line and width} {
    set path $cases/narrow.spice
    names [read_error $path] $path [lineof $path w=0.1u] 0.1u
} ok

test netlist-2.4 {an unknown annotation word aborts naming file, line and word} {
    set path $cases/annotation.spice
    names [read_error $path] $path [lineof $path precharge] precharge
} ok

test netlist-2.5 {a stage of unknown kind aborts naming file, line and kind} {
    set path $cases/stage_kind.spice
    names [read_error $path] $path [lineof $path domino] domino
} ok

test netlist-2.6 {a dynamic node that is no net aborts naming file, line and node} {
    set path $cases/dynamic_net.spice
    names [read_error $path] $path [lineof $path "dynamic Z"] Z
} ok

test netlist-2.7 {a port that reaches no device aborts naming file, .subckt line and port} {
    set path $cases/port_unused.spice
    names [read_error $path] $path [lineof $path .subckt] EN
} ok

test netlist-2.8 {a missing .ends aborts naming file, line (.subckt or last) and cell} {
    set path $cases/no_ends.spice
    names [read_error $path] $path [list [lineof $path .subckt] [last_line $path]] gs_case
} ok

test netlist-2.9 {a deck with no .subckt aborts naming the file} {
    set path $cases/no_subckt.spice
    names_file [read_error $path] $path .subckt
} ok

test netlist-2.10 {a missing file aborts naming it} {
    set path $cases/nonesuch.spice
    names_file [read_error $path] $path missing
} ok

# stated loads on dynamic outputs

test netlist-3.1 {a least load on a dynamic output is read in fF} {
    dict get [::gusset::netlist_read $cases/load_ok.spice] notes loads
} {Q 1.5}

test netlist-3.2 {a load on an internal node aborts naming file, line and node} {
    set path $cases/load_internal.spice
    names [read_error $path] $path [lineof $path "load N1"] N1
} ok

test netlist-3.3 {a load on a port that is not dynamic aborts naming file, line and port} {
    set path $cases/load_static.spice
    names [read_error $path] $path [lineof $path "load Q"] Q
} ok

test netlist-3.4 {a garbled load value aborts naming file, line and value} {
    set path $cases/load_garbled.spice
    names [read_error $path] $path [lineof $path "load Q"] 1..5f
} ok

test netlist-3.5 {a load of zero aborts naming file, line and value} {
    set path $cases/load_zero.spice
    names [read_error $path] $path [lineof $path "load Q"] 0f
} ok

test netlist-3.6 {a load without a unit aborts naming file, line and value} {
    set path $cases/load_unitless.spice
    names [read_error $path] $path [lineof $path "load Q"] 1.0
} ok

test netlist-3.7 {a load in microfarads aborts naming file, line and value} {
    set path $cases/load_microfarad.spice
    names [read_error $path] $path [lineof $path "load Q"] 10u
} ok

test netlist-3.8 {a load of 100 fF is the largest that is read} {
    dict get [::gusset::netlist_read $cases/load_limit.spice] notes loads
} {Q 100.0}

test netlist-3.9 {a load one fF past the limit aborts naming file, line and value} {
    set path $cases/load_huge.spice
    names [read_error $path] $path [lineof $path "load Q"] 101f
} ok

test netlist-3.10 {a second load on one port aborts naming its line} {
    set path $cases/load_twice.spice
    names [read_error $path] $path [lineof $path "load Q 2f"] Q
} ok

test netlist-3.11 {a load written with a farad suffix is read} {
    dict get [::gusset::netlist_read $cases/load_farad.spice] notes loads
} {Q 1.5}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
