# gusset package
package require Tcl 8.6
package provide gusset 0.1

namespace eval ::gusset {
    variable home [file dirname [file normalize [info script]]]
    variable flow [file join [file dirname [file dirname $home]] flow]
    variable characterise [file join [file dirname [file dirname $home]] characterise]
}

foreach part {rules template netlist stage verilog euler fingers route clock synth chain views tile floorplan schematic
        liberty libview} {
    set path [file join $::gusset::home $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
# the characteriser behind gusset views -lib
foreach part {logic pool deck grid arcs constraints pins characterise liberty} {
    source [file join $::gusset::characterise $part.tcl]
}

# dispatch subcommands
proc ::gusset {command args} {
    set handler ::gusset::command_$command
    if {[info commands $handler] eq ""} {
        set known [lsort [lmap name [info commands ::gusset::command_*] {
            string range [namespace tail $name] 8 end
        }]]
        error "gusset: unknown subcommand \"$command\" (known: [join $known {, }])"
    }
    return [$handler {*}$args]
}
