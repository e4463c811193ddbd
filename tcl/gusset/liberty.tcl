# Liberty reader

namespace eval ::gusset {}

proc ::gusset::liberty_tokens {path text} {
    set tokens {}
    set length [string length $text]
    set line 1
    set i 0
    while {$i < $length} {
        set c [string index $text $i]
        if {$c eq "\n"} {incr line; incr i; continue}
        if {[string is space $c] || $c eq "\\"} {incr i; continue}
        if {$c eq "/" && [string index $text [expr {$i + 1}]] eq "*"} {
            set end [string first "*/" $text [expr {$i + 2}]]
            if {$end < 0} {error "$path:$line: a comment that never ends"}
            incr line [regexp -all {\n} [string range $text $i $end]]
            set i [expr {$end + 2}]
            continue
        }
        if {$c eq "\""} {
            set end [string first "\"" $text [expr {$i + 1}]]
            if {$end < 0} {error "$path:$line: a string that never ends"}
            set value [string range $text [expr {$i + 1}] [expr {$end - 1}]]
            lappend tokens [list string [string map {"\\\n" ""} $value] $line]
            incr line [regexp -all {\n} $value]
            set i [expr {$end + 1}]
            continue
        }
        if {$c in {( ) \{ \} : ; ,}} {
            lappend tokens [list $c $c $line]
            incr i
            continue
        }
        if {![regexp -start $i -indices {[^\s(){}:;,"\\]+} $text range] || [lindex $range 0] != $i} {
            error "$path:$line: cannot read \"[string range $text $i [expr {$i + 20}]]\""
        }
        set word [string range $text $i [lindex $range 1]]
        lappend tokens [list word $word $line]
        incr i [string length $word]
    }
    return $tokens
}

# Read PATH; returns the library group. A group is a dict of type, name (its
# arguments), attrs (attribute -> value), lines (attribute -> line), line and
# groups. Comments are dropped and backslash line joins are taken.
proc ::gusset::liberty_read {path} {
    if {![file readable $path]} {error "gusset: Liberty file $path is missing"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set tokens [liberty_tokens $path $text]
    set position 0
    if {![llength $tokens]} {error "$path: the file holds no Liberty"}
    set group [liberty_statement $path $tokens position]
    if {[dict get $group kind] ne "group" || [dict get $group type] ne "library"} {
        error "$path:[lindex $tokens 0 2]: the file does not start with a library group"
    }
    if {$position < [llength $tokens]} {
        error "$path:[lindex $tokens $position 2]: text after the library group"
    }
    return $group
}

proc ::gusset::liberty_expect {path tokens positionVar kind} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    if {![llength $token]} {error "$path: the file ends where \"$kind\" is expected"}
    if {[lindex $token 0] ne $kind} {
        error "$path:[lindex $token 2]: \"[lindex $token 1]\" where \"$kind\" is expected"
    }
    incr position
    return [lindex $token 1]
}

# One statement: NAME : VALUE ; or NAME ( ARGS ) ; or NAME ( ARGS ) { ... }
proc ::gusset::liberty_statement {path tokens positionVar} {
    upvar 1 $positionVar position
    set line [lindex $tokens $position 2]
    set name [liberty_expect $path $tokens position word]
    set next [lindex $tokens $position 0]
    if {$next eq ":"} {
        incr position
        set token [lindex $tokens $position]
        if {[lindex $token 0] ni {word string}} {
            error "$path:[lindex $token 2]: attribute $name has no value"
        }
        incr position
        if {[lindex $tokens $position 0] eq ";"} {incr position}
        return [dict create kind attr name $name value [lindex $token 1] line $line]
    }
    liberty_expect $path $tokens position (
    set args {}
    while {[lindex $tokens $position 0] ne ")"} {
        set token [lindex $tokens $position]
        if {![llength $token]} {error "$path: the file ends inside the arguments of $name"}
        if {[lindex $token 0] in {word string}} {lappend args [lindex $token 1]}
        incr position
    }
    incr position
    if {[lindex $tokens $position 0] ne "\{"} {
        if {[lindex $tokens $position 0] eq ";"} {incr position}
        return [dict create kind attr name $name value $args line $line]
    }
    incr position
    set attrs [dict create]
    set lines [dict create]
    set groups {}
    while {[lindex $tokens $position 0] ne "\}"} {
        if {$position >= [llength $tokens]} {error "$path:$line: group $name ([join $args]) never ends"}
        set inner [liberty_statement $path $tokens position]
        if {[dict get $inner kind] eq "attr"} {
            dict set attrs [dict get $inner name] [dict get $inner value]
            dict set lines [dict get $inner name] [dict get $inner line]
        } else {
            lappend groups $inner
        }
    }
    incr position
    return [dict create kind group type $name name $args attrs $attrs groups $groups line $line lines $lines]
}

# Groups of TYPE inside GROUP.
proc ::gusset::liberty_groups {group type} {
    return [lmap inner [dict get $group groups] {expr {[dict get $inner type] eq $type ? $inner : [continue]}}]
}

# The cell group CELL of a library group, or "".
proc ::gusset::liberty_cell {library cell} {
    foreach group [liberty_groups $library cell] {
        if {[lindex [dict get $group name] 0] eq $cell} {return $group}
    }
    return ""
}

# The values of a table group as rows of numbers.
proc ::gusset::liberty_values {path table} {
    set rows {}
    set line [expr {[dict exists $table lines values] ? [dict get $table lines values] : [dict get $table line]}]
    foreach row [dict get $table attrs values] {
        set numbers [split [string map {" " ""} $row] ,]
        foreach number $numbers {
            if {![string is double -strict $number] || [regexp -nocase {inf|nan} $number]} {
                error "$path:$line: [dict get $table type] holds \"$number\", not a number"
            }
        }
        lappend rows $numbers
    }
    return $rows
}
