# ngspice measures

# Read the measures of an ngspice log, name -> value. A run that aborted, or a
# log with no measurement section, is an error. A measure that is no number is
# left out, or is an error where STRICT is set.
proc ngspice_measures {path {strict 0}} {
    if {![file readable $path]} {error "$path is missing"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regexp -nocase {aborted|timestep too small|singular matrix} $text problem]} {
        error "ngspice reported \"$problem\" in $path"
    }
    if {![string match "*Measurements for Transient Analysis*" $text]} {
        error "$path holds no measurements"
    }
    set values {}
    set reading 0
    foreach line [split $text \n] {
        if {[string match "*Measurements for Transient Analysis*" $line]} {
            set reading 1
            continue
        }
        if {!$reading || ![regexp {^\s*([a-z0-9_]+)\s+=\s+(\S+)} $line -> key value]} continue
        if {[dict exists $values $key]} continue
        if {[string is double -strict $value]} {
            dict set values $key $value
        } elseif {$strict} {
            error "$path: measure $key reads \"$value\""
        }
    }
    return $values
}
