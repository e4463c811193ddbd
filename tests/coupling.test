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

# Every dynamic node keeps within f_dist. A cell listed as a miss must
# still miss, so that its row leaves signoff/pending once it is mended.
foreach cell {gs_dfftspc_r_x1} {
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
