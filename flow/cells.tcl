# cell build session
source flow/settings.tcl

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
