# template session
lappend auto_path [file join [pwd] tcl]
package require gusset

set status 0
if {[catch {
    gusset rules load $env(GUSSET_KIT)
    gusset template slice -pitch 5.04 -site 0.48 -guard m2track
} message]} {
    puts stderr "gusset: $message"
    set status 1
}
exit $status
