# structural Verilog reader

# Split Verilog text into tokens, each {text line}.
proc ::gusset::verilog_tokens {path text} {
    set tokens {}
    set line 1
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set char [string index $text $i]
        if {$char eq "\n"} {
            incr line
            incr i
            continue
        }
        if {[string is space $char]} {
            incr i
            continue
        }
        set rest [string range $text $i [expr {$i + 1}]]
        if {$rest eq "//"} {
            set end [string first \n $text $i]
            if {$end < 0} {set end $length}
            set i $end
            continue
        }
        if {$rest eq "/*"} {
            set end [string first */ $text [expr {$i + 2}]]
            if {$end < 0} {error "$path:$line: a comment that is never closed"}
            incr line [regexp -all \n [string range $text $i $end]]
            set i [expr {$end + 2}]
            continue
        }
        if {$char eq "`"} {
            # compiler directives: `timescale and `default_nettype are read over
            set end [string first \n $text $i]
            if {$end < 0} {set end $length}
            set directive [string range $text $i [expr {$end - 1}]]
            if {![regexp {^`(timescale|default_nettype|resetall)\M} $directive]} {
                error "$path:$line: the directive \"[string trim $directive]\" is not read"
            }
            set i $end
            continue
        }
        if {$char eq "\\"} {
            error "$path:$line: escaped identifiers are not read"
        }
        if {[regexp -start $i {\A[0-9]+'[bB][01]} $text number]} {
            lappend tokens [list $number $line]
            incr i [string length $number]
            continue
        }
        if {[regexp -start $i {\A[A-Za-z_][A-Za-z0-9_$]*} $text word]} {
            lappend tokens [list $word $line]
            incr i [string length $word]
            continue
        }
        if {[regexp -start $i {\A[0-9]+} $text number]} {
            lappend tokens [list $number $line]
            incr i [string length $number]
            continue
        }
        if {$char in {( ) ; , . [ ] : # =}} {
            lappend tokens [list $char $line]
            incr i
            continue
        }
        error "$path:$line: cannot read \"$char\""
    }
    return $tokens
}

# Read one structural module. Returns a dict:
#   module  name
#   ports   {name direction line} in port order, vectors bit by bit (A[0])
#   nets    dict of declared net bits -> line
#   widths  dict of declared names -> {msb lsb} or {} for a scalar
#   instances  list of dicts: name cell line pins (pin -> net bit, 1'b0,
#              1'b1 or "" for an empty connection)
proc ::gusset::verilog_read {path} {
    if {![file readable $path]} {
        error "gusset: Verilog netlist $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set tokens [verilog_tokens $path $text]
    set position 0
    set count [llength $tokens]

    set module ""
    set port_order {}
    set directions [dict create]
    set widths [dict create]
    set declared_at [dict create]
    set instances {}
    set instance_at [dict create]
    set ended 0

    while {$position < $count} {
        lassign [lindex $tokens $position] word line
        if {$word ne "module"} {
            error "$path:$line: expected \"module\", found \"$word\""
        }
        if {$module ne ""} {
            error "$path:$line: a second module; one module a file is read"
        }
        incr position
        set module [verilog_name $path $tokens position]
        verilog_expect $path $tokens position (
        # port list: plain names or ANSI declarations
        set ansi_direction ""
        set ansi_range {}
        if {[lindex $tokens $position 0] ne ")"} {
            while 1 {
                set word [lindex $tokens $position 0]
                if {$word in {input output inout}} {
                    incr position
                    set ansi_direction $word
                    if {[lindex $tokens $position 0] eq "wire"} {incr position}
                    set ansi_range [verilog_range $path $tokens position]
                }
                set name [verilog_name $path $tokens position]
                lappend port_order $name
                if {$ansi_direction ne ""} {
                    verilog_declare $path [lindex $tokens [expr {$position - 1}] 1] \
                        directions widths declared_at $name $ansi_direction $ansi_range
                }
                set word [lindex $tokens $position 0]
                if {$word eq ","} {incr position; continue}
                break
            }
        }
        verilog_expect $path $tokens position )
        verilog_expect $path $tokens position ";"

        # body
        while 1 {
            if {$position >= $count} {
                error "$path:[lindex $tokens end 1]: module $module has no endmodule"
            }
            lassign [lindex $tokens $position] word line
            if {$word eq "endmodule"} {
                incr position
                set ended 1
                break
            }
            switch -- $word {
                input - output - inout - wire {
                    incr position
                    set direction $word
                    if {$word ne "wire" && [lindex $tokens $position 0] eq "wire"} {incr position}
                    set range [verilog_range $path $tokens position]
                    while 1 {
                        set line [lindex $tokens $position 1]
                        set name [verilog_name $path $tokens position]
                        if {$direction ne "wire" && $name ni $port_order} {
                            error "$path:$line: $direction $name is not in the port list of $module"
                        }
                        verilog_declare $path $line directions widths declared_at $name $direction $range
                        set word [lindex $tokens $position 0]
                        if {$word eq ","} {incr position; continue}
                        break
                    }
                    verilog_expect $path $tokens position ";"
                }
                assign - always - initial - reg - supply0 - supply1 - parameter - localparam - generate {
                    error "$path:$line: \"$word\" is not read; the block is cell instances and nets only"
                }
                default {
                    # an instance: CELL NAME ( .PIN(NET), ... );
                    set cell [verilog_name $path $tokens position]
                    if {[lindex $tokens $position 0] eq "#"} {
                        error "$path:$line: instance parameters are not read"
                    }
                    set name [verilog_name $path $tokens position]
                    if {[dict exists $instance_at $name]} {
                        error "$path:$line: a second instance $name (the first is at line [dict get $instance_at $name])"
                    }
                    dict set instance_at $name $line
                    verilog_expect $path $tokens position (
                    set pins [dict create]
                    if {[lindex $tokens $position 0] ne ")"} {
                        while 1 {
                            set pin_line [lindex $tokens $position 1]
                            if {[lindex $tokens $position 0] ne "."} {
                                error "$path:$pin_line: instance $name connects by position; name each pin (.PIN(NET))"
                            }
                            incr position
                            set pin [verilog_name $path $tokens position]
                            if {[dict exists $pins $pin]} {
                                error "$path:$pin_line: pin $pin of $name is connected twice"
                            }
                            verilog_expect $path $tokens position (
                            set net ""
                            if {[lindex $tokens $position 0] ne ")"} {
                                set net [verilog_net $path $tokens position]
                            }
                            verilog_expect $path $tokens position )
                            dict set pins $pin $net
                            if {[lindex $tokens $position 0] eq ","} {incr position; continue}
                            break
                        }
                    }
                    verilog_expect $path $tokens position )
                    verilog_expect $path $tokens position ";"
                    lappend instances [dict create name $name cell $cell line $line pins $pins]
                }
            }
        }
    }
    if {$module eq ""} {error "$path: holds no module"}

    # ports, bit by bit
    set ports {}
    foreach name $port_order {
        if {![dict exists $directions $name]} {
            error "$path: port $name of $module has no direction"
        }
        foreach bit [verilog_bits $name [dict get $widths $name]] {
            lappend ports [list $bit [dict get $directions $name] [dict get $declared_at $name]]
        }
    }
    # every connection names a declared net bit (an undeclared scalar is an implicit wire)
    set nets [dict create]
    dict for {name range} $widths {
        foreach bit [verilog_bits $name $range] {
            dict set nets $bit [dict get $declared_at $name]
        }
    }
    foreach instance $instances {
        dict for {pin net} [dict get $instance pins] {
            if {$net eq "" || [string match {1'[bB]*} $net]} continue
            if {[regexp {^(.*)\[([0-9]+)\]$} $net -> base index]} {
                if {![dict exists $widths $base] || ![llength [dict get $widths $base]]} {
                    error "$path:[dict get $instance line]: $net on pin $pin of [dict get $instance name] selects a bit of $base, which is no declared vector"
                }
                if {![dict exists $nets $net]} {
                    error "$path:[dict get $instance line]: $net on pin $pin of [dict get $instance name] lies outside $base\[[join [dict get $widths $base] :]\]"
                }
            } elseif {[dict exists $widths $net] && [llength [dict get $widths $net]]} {
                error "$path:[dict get $instance line]: the vector $net on pin $pin of [dict get $instance name]; connect one bit"
            } elseif {![dict exists $nets $net]} {
                dict set nets $net [dict get $instance line]
            }
        }
    }
    return [dict create module $module ports $ports nets $nets widths $widths instances $instances path $path]
}

proc ::gusset::verilog_declare {path line directionsVar widthsVar atVar name direction range} {
    upvar $directionsVar directions $widthsVar widths $atVar declared_at
    if {$direction ne "wire"} {
        if {[dict exists $directions $name]} {
            error "$path:$line: $name is declared $direction a second time"
        }
        dict set directions $name $direction
    }
    if {[dict exists $widths $name] && [dict get $widths $name] ne $range} {
        error "$path:$line: $name is declared with two widths"
    }
    dict set widths $name $range
    if {![dict exists $declared_at $name]} {dict set declared_at $name $line}
}

proc ::gusset::verilog_bits {name range} {
    if {![llength $range]} {return [list $name]}
    lassign $range msb lsb
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set bits {}
    for {set i $msb} {1} {incr i $step} {
        lappend bits "$name\[$i\]"
        if {$i == $lsb} break
    }
    return $bits
}

proc ::gusset::verilog_expect {path tokens positionVar want} {
    upvar $positionVar position
    lassign [lindex $tokens $position] word line
    if {$word ne $want} {
        if {$word eq ""} {
            error "$path:[lindex $tokens end 1]: syntax error: expected \"$want\" at the end of the file"
        }
        error "$path:$line: syntax error: expected \"$want\", found \"$word\""
    }
    incr position
}

proc ::gusset::verilog_name {path tokens positionVar} {
    upvar $positionVar position
    lassign [lindex $tokens $position] word line
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $word]
        || $word in {module endmodule input output inout wire assign always begin end}} {
        if {$word eq ""} {
            error "$path:[lindex $tokens end 1]: syntax error: expected a name at the end of the file"
        }
        error "$path:$line: syntax error: expected a name, found \"$word\""
    }
    incr position
    return $word
}

proc ::gusset::verilog_range {path tokens positionVar} {
    upvar $positionVar position
    if {[lindex $tokens $position 0] ne "\["} {return {}}
    incr position
    set msb [verilog_number $path $tokens position]
    verilog_expect $path $tokens position :
    set lsb [verilog_number $path $tokens position]
    verilog_expect $path $tokens position "\]"
    return [list $msb $lsb]
}

proc ::gusset::verilog_number {path tokens positionVar} {
    upvar $positionVar position
    lassign [lindex $tokens $position] word line
    if {![string is digit -strict $word]} {
        error "$path:$line: syntax error: expected a number, found \"$word\""
    }
    incr position
    return [expr {int($word)}]
}

proc ::gusset::verilog_net {path tokens positionVar} {
    upvar $positionVar position
    lassign [lindex $tokens $position] word line
    if {[regexp {^1'[bB]([01])$} $word -> bit]} {
        incr position
        return "1'b$bit"
    }
    set name [verilog_name $path $tokens position]
    if {[lindex $tokens $position 0] eq "\["} {
        incr position
        set index [verilog_number $path $tokens position]
        verilog_expect $path $tokens position "\]"
        return "$name\[$index\]"
    }
    return $name
}
