# cell build session
lappend auto_path [file join [pwd] tcl]
package require gusset

# read settings from the environment
set kit $env(GUSSET_KIT)
set cells $env(GUSSET_CELLS)
set template [expr {[info exists env(GUSSET_TEMPLATE)] ? $env(GUSSET_TEMPLATE) : "template/slice.tcl"}]
set out [expr {[info exists env(GUSSET_OUT)] ? $env(GUSSET_OUT) : "build"}]
set source [expr {[info exists env(GUSSET_SOURCE)] ? $env(GUSSET_SOURCE) : "cells"}]
# views written after each layout; "" for the layout alone
set views [expr {[info exists env(GUSSET_VIEWS)] ? $env(GUSSET_VIEWS) : "lef verilog"}]

set status 0
if {[catch {
    gusset rules load $kit
    foreach cell $cells {
        puts "gusset: synthesising $cell"
        gusset synth $cell [file join $source $cell.spice] -template $template -out $out
        if {[llength $views]} {
            gusset views $cell {*}[lmap view $views {string cat - $view}] -netlist [file join $source $cell.spice] -out $out
        }
    }
    if {[llength $views]} {
        gusset views -site -template $template -out $out
    }
} message]} {
    puts stderr "gusset: $message"
    set status 1
}
exit $status
