# Liberty of each cell at tt and ss: tclsh flow/lib.tcl
# Reads GUSSET_KIT and GUSSET_CELLS; the cells' LEF (build/lef) and their
# extracted netlists (build/extracted, from signoff extract) must exist.
lappend auto_path [file join [pwd] tcl]
package require gusset

set kit $env(GUSSET_KIT)
set cells $env(GUSSET_CELLS)
set out [expr {[info exists env(GUSSET_OUT)] ? $env(GUSSET_OUT) : "build"}]
set corners [expr {[info exists env(GUSSET_CORNERS)] ? $env(GUSSET_CORNERS) : "tt,ss"}]

set status 0
if {[catch {
    gusset rules load $kit
    file delete -force [file join $out lib]
    set started [clock milliseconds]
    foreach cell $cells {
        gusset views $cell -lib $corners -out $out
    }
    puts "gusset: characterised [llength $cells] cells at $corners in [expr {([clock milliseconds] - $started) / 1000.0}] s"
} message]} {
    puts stderr "gusset: $message"
    set status 1
}
exit $status
