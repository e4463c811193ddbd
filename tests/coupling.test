# clock disturbance of the built cells

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require gusset
set f_dist [dict get [::gusset::template_read [file join $root template slice.tcl]] f_dist]

# dV/VDD of each dynamic node in a cell report, as a dict
proc disturbances {path} {
    if {![file readable $path]} {
        error "no cell report $path (run make cells)"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set result [dict create]
    set table 0
    set number 0
    foreach line $lines {
        incr number
        if {[string match "node *" $line]} {set table 1; continue}
        if {!$table} continue
        if {[string match "synthesis time*" $line] || [string trim $line] eq ""} break
        set words [regexp -all -inline {\S+} $line]
        set share [lindex $words 7]
        if {[llength $words] < 9 || ![string is double -strict $share]} {
            error "$path:$number: cannot read \"$line\""
        }
        dict set result [lindex $words 0] $share
    }
    return $result
}

# listed misses of the project, by key
proc listed {key} {
    set channel [open [file join $::root signoff pending]]
    set text [read $channel]
    close $channel
    return [regexp -line -- "^[string map {. \\.} $key]\\s" $text]
}

test coupling-1.1 {a garbled report fails} -body {
    disturbances [file join $here cases coupling garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:5: cannot read*}

test coupling-1.2 {a missing report fails} -body {
    disturbances [file join $root build reports nonesuch.txt]
} -returnCodes error -match glob -result {no cell report *}

# coupling read from a Magic extraction: X couples 120.5 + 30.0 aF to
# CLK, against 2.0 fF it holds, so dV/VDD = 0.1505 / 2.1505 = 0.0700
proc case_plan {nodes} {
    set distances [dict create]
    foreach node $nodes {dict set distances $node [dict create node_ff 2.0]}
    return [dict create distances $distances]
}
set netlist [dict create notes [dict create clock CLK]]
set template [dict create f_dist 0.05]
# lay the hand-written extraction out where synth writes its own
set cases_out [file join $root build test coupling]
file delete -force $cases_out
file mkdir [file join $cases_out ext gs_case]
file copy [file join $here cases coupling gs_case_extraction.txt] [file join $cases_out ext gs_case gs_case.ext]

test coupling-1.3 {the extraction's coupling of a node to the clock, both orders summed} {
    set plan [::gusset::extracted_coupling gs_case $netlist $template [case_plan X] $cases_out]
    list [format %.1f [dict get $plan distances X extracted_af]] [format %.4f [dict get $plan distances X dv_share]]
} {150.5 0.0700}

test coupling-1.4 {a dynamic node the extraction does not name fails, never reads as zero} -body {
    ::gusset::extracted_coupling gs_case $netlist $template [case_plan QB] $cases_out
} -returnCodes error -match glob -result {*no node named QB*}

test coupling-1.5 {a missing extraction fails} -body {
    ::gusset::extracted_coupling gs_none $netlist $template [case_plan X] $cases_out
} -returnCodes error -match glob -result {*no extraction*}

# Every dynamic node keeps within f_dist. A cell listed as a miss must
# still miss, so that its row leaves signoff/pending once it is mended.
foreach cell {gs_dfftspc_r_x1 gs_nlatch_nand2_x1 gs_platch_nor2_x1} {
    test coupling-2.$cell "every dynamic node of $cell keeps the clock disturbance within f_dist" {
        set above {}
        dict for {node share} [disturbances [file join $root build reports $cell.txt]] {
            if {$share > $f_dist + 1e-9} {lappend above "$node $share"}
        }
        if {[listed miss:coupling:$cell]} {
            puts "listed miss miss:coupling:$cell: above f_dist $f_dist: [join $above {, }]"
            expr {[llength $above] ? "still listed" : "mended: drop miss:coupling:$cell from signoff/pending"}
        } else {
            join $above {, }
        }
    } [expr {[listed miss:coupling:$cell] ? "still listed" : ""}]
}

cleanupTests
