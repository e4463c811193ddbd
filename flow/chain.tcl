# block chain check
lappend auto_path [file join [pwd] tcl]
package require gusset

set kit [expr {[info exists env(GUSSET_KIT)] ? $env(GUSSET_KIT) : [file join $env(PDK_ROOT) ihp-sg13g2]}]
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh flow/chain.tcl VERILOG ?-cells DIR?"
    exit 2
}

if {[catch {
    gusset rules load $kit
    puts [gusset chain check {*}$argv]
} message]} {
    puts stderr $message
    exit 1
}
