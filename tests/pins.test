# pins on the template's tracks

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require gusset
set template [::gusset::template_read [file join $root template slice.tcl]]

# Signal pins of a LEF whose Metal1 shapes contain no crossing of a pin
# track with the pin grid, as a list of "MACRO PIN".
proc stray_pins {path template} {
    if {![file readable $path]} {
        error "no LEF file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set grid [dict get $template pin_grid]
    set tracks [dict get $template pin_tracks]
    set macro ""
    set pin ""
    set layer ""
    set stray {}
    set seen 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {set macro [lindex $words 1]}
            PIN {set pin [lindex $words 1]; set found 0; set signal 1}
            USE {set signal [expr {[lindex $words 1] in {SIGNAL CLOCK}}]}
            LAYER {set layer [lindex $words 1]}
            RECT {
                if {$pin eq "" || $layer ne "Metal1"} continue
                lassign [lrange $words 1 4] x1 y1 x2 y2
                foreach value [list $x1 $y1 $x2 $y2] {
                    if {![string is double -strict $value]} {error "$path: cannot read \"$line\""}
                }
                for {set k 1} {$k * $grid < $x2 + 1e-6} {incr k} {
                    set x [expr {$k * $grid}]
                    if {$x < $x1 - 1e-6} continue
                    foreach y $tracks {
                        if {$y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} {set found 1}
                    }
                }
            }
            END {
                if {$pin ne "" && [lindex $words 1] eq $pin} {
                    incr seen
                    if {$signal && !$found} {lappend stray "$macro $pin"}
                    set pin ""
                }
            }
        }
    }
    if {!$seen} {
        error "$path: no pins read"
    }
    return $stray
}

test pins-1.1 {a pin on a track crossing passes} {
    stray_pins [file join $here cases pins on_grid.lef] $template
} {}

test pins-1.2 {a pin off the 0.48 um grid is found} {
    stray_pins [file join $here cases pins off_grid.lef] $template
} {{gs_case A}}

test pins-1.3 {a pin between two tracks is found} {
    stray_pins [file join $here cases pins off_track.lef] $template
} {{gs_case A}}

test pins-1.4 {a missing LEF fails} -body {
    stray_pins [file join $root build nonesuch.lef] $template
} -returnCodes error -match glob -result {no LEF file *}

foreach cell {gs_xor2_x1 gs_dfftspc_r_x1} {
    test pins-2.$cell "every signal pin of $cell is on a track crossing (run make cells first)" {
        stray_pins [file join $root build lef $cell.lef] $template
    } {}
}

cleanupTests
