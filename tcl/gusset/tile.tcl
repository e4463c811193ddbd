# block tiling

# Read a slice plan: lines "slice N INSTANCE ..." in column order, # comments.
# Every instance of the block's module sits in exactly one slice 0..COUNT-1.
# Returns a list of COUNT lists of instance names.
proc ::gusset::slices_read {path module count} {
    if {![file readable $path]} {
        error "gusset: slice plan $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set known [dict create]
    foreach instance [dict get $module instances] {
        dict set known [dict get $instance name] [dict get $instance line]
    }
    set slices [lrepeat $count {}]
    set placed [dict create]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*} $line {}]]
        if {$text eq ""} continue
        set words [regexp -all -inline {\S+} $text]
        if {[lindex $words 0] ne "slice" || [llength $words] < 3} {
            error "$path:$number: expected \"slice N INSTANCE ...\", found \"$text\""
        }
        set index [lindex $words 1]
        if {![string is digit -strict $index] || $index >= $count} {
            error "$path:$number: slice \"$index\" is not one of 0 to [expr {$count - 1}]"
        }
        foreach name [lrange $words 2 end] {
            if {![dict exists $known $name]} {
                error "$path:$number: $name is no instance of [dict get $module module]"
            }
            if {[dict exists $placed $name]} {
                error "$path:$number: $name is placed a second time (first at line [dict get $placed $name])"
            }
            dict set placed $name $number
            lset slices $index [concat [lindex $slices $index] [list $name]]
        }
    }
    set missing [lmap name [dict keys $known] {expr {[dict exists $placed $name] ? [continue] : $name}}]
    if {[llength $missing]} {
        error "$path: [llength $missing] instances are in no slice ([join [lrange $missing 0 9] {, }])"
    }
    set index 0
    foreach slice $slices {
        if {![llength $slice]} {error "$path: slice $index holds no instance"}
        incr index
    }
    return $slices
}
