# characterise: switch-level logic of a cell

namespace eval ::gusset::char {}

# Settle the stage outputs for port VALUES (dict net -> 0/1) from STATE (dict
# stage output -> 0/1). Returns the new state. A loop that never settles is an
# error.
proc ::gusset::char::settle {stages values state} {
    set passes [expr {[llength $stages] + 2}]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set moved 0
        foreach stage $stages {
            set out [dict get $stage output]
            set all [dict merge $state $values]
            set level [::gusset::stage_level [dict get $stage up] [dict get $stage down] \
                [dict get $stage winner] $all]
            if {$level eq "F"} {
                error "stage $out: both networks conduct at [::gusset::stage_describe $all]"
            }
            if {$level eq "Z"} continue
            if {![dict exists $state $out] || [dict get $state $out] != $level} {
                dict set state $out $level
                set moved 1
            }
        }
        if {!$moved} {return $state}
    }
    error "the stages do not settle at [::gusset::stage_describe $values]"
}

# Every assignment of NETS, as dicts, in counting order (first net most significant).
proc ::gusset::char::vectors {nets} {
    set out {}
    set count [expr {1 << [llength $nets]}]
    for {set code 0} {$code < $count} {incr code} {
        lappend out [::gusset::stage_assignment $nets $code]
    }
    return $out
}

# A start state with every stage output at LEVEL.
proc ::gusset::char::start_state {stages level} {
    set state [dict create]
    foreach stage $stages {dict set state [dict get $stage output] $level}
    return $state
}

# Output levels at each data vector with the clock held at LEVEL, after every
# history that the cell can have. Returns a list with one entry per data
# vector: the output's level, or "S" where it depends on the history.
proc ::gusset::char::level_table {stages data clock level output} {
    set table {}
    foreach v [vectors $data] {
        set seen {}
        foreach u [vectors $data] {
            foreach start {0 1} {
                set state [start_state $stages $start]
                if {$clock ne ""} {
                    set state [settle $stages [dict merge $u [dict create $clock [expr {!$level}]]] $state]
                    set state [settle $stages [dict merge $u [dict create $clock $level]] $state]
                    set state [settle $stages [dict merge $v [dict create $clock $level]] $state]
                } else {
                    set state [settle $stages $u $state]
                    set state [settle $stages $v $state]
                }
                set q [dict get $state $output]
                if {$q ni $seen} {lappend seen $q}
            }
        }
        lappend table [expr {[llength $seen] == 1 ? [lindex $seen 0] : "S"}]
    }
    return $table
}

# Output after an edge of the clock to LEVEL with data vector V, for each
# earlier capture W. Returns the level, or "S" if it depends on W.
proc ::gusset::char::edge_result {stages data clock level output v} {
    set seen {}
    foreach w [vectors $data] {
        foreach start {0 1} {
            set state [start_state $stages $start]
            foreach step [list [list $w [expr {!$level}]] [list $w $level] [list $w [expr {!$level}]] \
                    [list $v [expr {!$level}]] [list $v $level]] {
                lassign $step values clk
                set state [settle $stages [dict merge $values [dict create $clock $clk]] $state]
            }
            set q [dict get $state $output]
            if {$q ni $seen} {lappend seen $q}
        }
    }
    return [expr {[llength $seen] == 1 ? [lindex $seen 0] : "S"}]
}

# Whether the output holds every captured value while the data move at clock
# LEVEL, after a capture of each data vector at either clock level.
proc ::gusset::char::holds_at {stages data clock level output} {
    foreach w [vectors $data] {
        foreach wl {0 1} {
            # capture with W at level WL, then go to LEVEL
            set state [start_state $stages 0]
            set state [settle $stages [dict merge $w [dict create $clock [expr {!$wl}]]] $state]
            set state [settle $stages [dict merge $w [dict create $clock $wl]] $state]
            set state [settle $stages [dict merge $w [dict create $clock $level]] $state]
            set q [dict get $state $output]
            foreach v [vectors $data] {
                set after [settle $stages [dict merge $v [dict create $clock $level]] $state]
                if {[dict get $after $output] != $q} {return 0}
            }
        }
    }
    return 1
}

# Read the cell. NETLIST is a netlist_read dict. Returns a dict:
#   kind      combinational, latch or register
#   clock     clock port or ""
#   data      data input ports (the clock aside)
#   outputs   output ports
#   stages    the derived stages
#   per output: fn,OUT  truth table over data (list of 0/1, first data port most significant)
#   latch:    enable (clock level at which it is transparent), static_hold (1 where a
#             data move while it holds can change the output, as in the NMOS-like
#             latches), preset,OUT and clear,OUT (truth tables over data of the
#             vectors that force OUT high or low while it holds)
#   register: edge (1 rising, 0 falling)
proc ::gusset::char::read_cell {netlist} {
    set derived [::gusset::stage_crosscheck $netlist [::gusset::cell_stages $netlist]]
    set stages [dict get $derived stages]
    set clock [dict get $derived clock]
    set inputs [dict get $derived inputs]
    set outputs [dict get $derived outputs]
    set data [lmap port $inputs {expr {$port eq $clock ? [continue] : $port}}]
    set where [dict get $netlist subckt_where]
    if {![llength $outputs]} {error "$where: the cell has no output"}
    if {[llength $data] > 6} {error "$where: [llength $data] data inputs, above the 6 that are characterised"}
    set cell [dict create clock $clock data $data outputs $outputs stages $stages]

    if {$clock eq ""} {
        dict set cell kind combinational
        foreach out $outputs {
            set table [level_table $stages $data "" 0 $out]
            if {"S" in $table} {error "$where: $out depends on its history, and the cell names no clock"}
            dict set cell fn,$out $table
        }
        return $cell
    }

    set kinds {}
    foreach out $outputs {
        set low [level_table $stages $data $clock 0 $out]
        set high [level_table $stages $data $clock 1 $out]
        if {"S" ni $low && "S" ni $high} {
            error "$where: $out does not depend on the state at either level of $clock; a cell with a clock port is a latch or a register"
        } elseif {"S" ni $high} {
            lappend kinds latch
            dict set cell enable 1
            dict set cell fn,$out $high
        } elseif {"S" ni $low} {
            lappend kinds latch
            dict set cell enable 0
            dict set cell fn,$out $low
        } else {
            # edge-triggered: the output after one edge is a function of the data
            set found ""
            foreach edge {1 0} {
                set table [lmap v [vectors $data] {edge_result $stages $data $clock $edge $out $v}]
                if {"S" ni $table && [holds_at $stages $data $clock 1 $out] && [holds_at $stages $data $clock 0 $out]} {
                    set found $edge
                    break
                }
            }
            if {$found eq ""} {
                error "$where: $out is neither transparent at one level of $clock nor set by one edge of it"
            }
            lappend kinds register
            dict set cell edge $found
            dict set cell fn,$out $table
        }
    }
    if {[llength [lsort -unique $kinds]] != 1} {error "$where: outputs of mixed kinds ([join $kinds {, }])"}
    dict set cell kind [lindex $kinds 0]
    if {[dict get $cell kind] eq "latch"} {
        set hold [expr {![dict get $cell enable]}]
        dict set cell static_hold [expr {![holds_at $stages $data $clock $hold [lindex $outputs 0]]}]
        # data that force the output while the latch holds: its preset and clear
        foreach out $outputs {
            set preset {}
            set clear {}
            foreach v [vectors $data] {
                set levels {}
                foreach start {0 1} {
                    set state [start_state $stages $start]
                    set state [settle $stages [dict merge $v [dict create $clock $hold]] $state]
                    lappend levels [dict get $state $out]
                }
                lappend preset [expr {$levels eq {1 1}}]
                lappend clear [expr {$levels eq {0 0}}]
            }
            dict set cell preset,$out $preset
            dict set cell clear,$out $clear
        }
    }
    return $cell
}

# The value of a truth table (over DATA) at a dict of values.
proc ::gusset::char::table_at {table data values} {
    set code 0
    foreach net $data {set code [expr {($code << 1) | [dict get $values $net]}]}
    return [lindex $table $code]
}

# Arcs from data pin PIN to output OUT through table FN: a dict side -> sense
# (positive or negative), one entry for each assignment of the other data pins
# under which PIN moves OUT. SIDE is a dict of the other pins.
proc ::gusset::char::pin_arcs {fn data pin} {
    set others [lmap net $data {expr {$net eq $pin ? [continue] : $net}}]
    set arcs {}
    foreach side [vectors $others] {
        set low [table_at $fn $data [dict merge $side [dict create $pin 0]]]
        set high [table_at $fn $data [dict merge $side [dict create $pin 1]]]
        if {$low == $high} continue
        lappend arcs $side [expr {$high ? "positive" : "negative"}]
    }
    return $arcs
}

# Liberty expression of a truth table over NETS: a sum of prime implicants
# that covers it (Quine-McCluskey with a greedy cover).
proc ::gusset::char::expression {table nets} {
    set n [llength $nets]
    set ones {}
    set code 0
    foreach level $table {
        if {$level == 1} {lappend ones $code}
        incr code
    }
    if {![llength $ones]} {return "0"}
    if {[llength $ones] == [llength $table]} {return "1"}
    # implicants as strings of 0, 1 and -
    set current {}
    foreach code $ones {
        set text ""
        for {set bit [expr {$n - 1}]} {$bit >= 0} {incr bit -1} {append text [expr {($code >> $bit) & 1}]}
        lappend current $text
    }
    set primes {}
    while {[llength $current]} {
        set merged {}
        set used [dict create]
        set count [llength $current]
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set a [lindex $current $i]
                set b [lindex $current $j]
                set diff -1
                set differences 0
                for {set k 0} {$k < $n} {incr k} {
                    if {[string index $a $k] ne [string index $b $k]} {incr differences; set diff $k}
                }
                if {$differences == 1 && [string index $a $diff] ne "-" && [string index $b $diff] ne "-"} {
                    set combined [string replace $a $diff $diff -]
                    if {$combined ni $merged} {lappend merged $combined}
                    dict set used $a 1
                    dict set used $b 1
                }
            }
        }
        foreach term $current {
            if {![dict exists $used $term] && $term ni $primes} {lappend primes $term}
        }
        set current $merged
    }
    # greedy cover: essential first, then the widest
    set left $ones
    set cover {}
    while {[llength $left]} {
        set best ""
        set best_count 0
        foreach prime $primes {
            set count 0
            foreach code $left {if {[implicant_covers $prime $code $n]} {incr count}}
            if {$count > $best_count} {set best $prime; set best_count $count}
        }
        lappend cover $best
        set left [lmap code $left {expr {[implicant_covers $best $code $n] ? [continue] : $code}}]
    }
    set terms {}
    foreach term [lsort $cover] {
        set literals {}
        for {set k 0} {$k < $n} {incr k} {
            switch -- [string index $term $k] {
                1 {lappend literals [lindex $nets $k]}
                0 {lappend literals "![lindex $nets $k]"}
            }
        }
        lappend terms [expr {[llength $literals] > 1 && [llength $cover] > 1 ? "([join $literals &])" : [join $literals &]}]
    }
    return [join $terms |]
}

proc ::gusset::char::implicant_covers {term code n} {
    for {set k 0} {$k < $n} {incr k} {
        set bit [expr {($code >> ($n - 1 - $k)) & 1}]
        set want [string index $term $k]
        if {$want ne "-" && $want != $bit} {return 0}
    }
    return 1
}

# Liberty condition of one side assignment (a dict), "" for none.
proc ::gusset::char::condition {side} {
    set literals {}
    dict for {net level} $side {lappend literals [expr {$level ? $net : "!$net"}]}
    return [join $literals &]
}
