# gusset chain check

namespace eval ::gusset {
    # data chains enumerated in one block
    variable chain_limit 100000
    variable clocked_kinds {n-latch p-latch n-dynamic p-dynamic}
}

proc ::gusset::command_chain {args} {
    set usage "gusset chain check VERILOG ?-cells DIR?"
    if {[lindex $args 0] ne "check" || [llength $args] < 2} {
        error "gusset chain: usage: $usage"
    }
    set path [lindex $args 1]
    set options [dict create -cells cells]
    foreach {key value} [lrange $args 2 end] {
        if {![dict exists $options $key] || $value eq ""} {
            error "gusset chain: usage: $usage"
        }
        dict set options $key $value
    }
    set block [chain_block $path [dict get $options -cells]]
    set result [chain_rules $block]
    set violations [dict get $result violations]
    set summary "[llength [dict get $block instances]] instances, [dict size [dict get $block stages]] stages, [dict get $result chains] data chains, [dict get $result pairs] adjacent pairs"
    if {[llength $violations]} {
        error "[join $violations \n]\ngusset chain check: $path: [llength $violations] violations ($summary)"
    }
    return "gusset chain check: $path: no violations ($summary)"
}

# The stages of one cell, read once for each check.
proc ::gusset::chain_cell {cells_dir cell where cacheVar} {
    upvar $cacheVar cache
    if {[dict exists $cache $cell]} {return [dict get $cache $cell]}
    if {![string match gs_* $cell]} {
        error "$where: $cell is not a gs_* cell; the chain check reads only gusset cells"
    }
    set spice [file join $cells_dir $cell.spice]
    if {![file readable $spice]} {
        error "$where: cell $cell has no transistor netlist ($spice is missing)"
    }
    if {[catch {
        set netlist [netlist_read $spice]
        if {[dict get $netlist cell] ne $cell} {
            error "$spice holds .subckt [dict get $netlist cell], not $cell"
        }
        set derived [stage_crosscheck $netlist [cell_stages $netlist]]
    } message]} {
        error "$where ($cell): $message"
    }
    dict set cache $cell $derived
    return $derived
}

# Expand a block into stages. Returns a dict:
#   path, instances (as verilog_read), stages (id -> dict), loads (net ->
#   list of {id input}), drivers (net -> id or "port" or "constant"),
#   inputs and outputs (block port bits), clock (root net), clock_nets
proc ::gusset::chain_block {path cells_dir} {
    set module [verilog_read $path]
    set cache [dict create]
    set stages [dict create]
    set drivers [dict create]
    set driver_line [dict create]
    set loads [dict create]
    set inputs {}
    set outputs {}
    set port_line [dict create]
    foreach port [dict get $module ports] {
        lassign $port bit direction line
        dict set port_line $bit $line
        switch -- $direction {
            input {
                lappend inputs $bit
                dict set drivers $bit port
                dict set driver_line $bit "port $bit"
            }
            output {lappend outputs $bit}
            default {error "$path:$line: port $bit is $direction; the chain check reads input and output ports"}
        }
    }
    set clock_pins {}
    foreach instance [dict get $module instances] {
        set name [dict get $instance name]
        set cell [dict get $instance cell]
        set line [dict get $instance line]
        set where "$path:$line"
        set derived [chain_cell $cells_dir $cell "$where: instance $name" cache]
        set pins [dict get $instance pins]
        set known [concat [dict get $derived inputs] [dict get $derived outputs] {VDD VSS VNW VSUB}]
        dict for {pin net} $pins {
            if {$pin ni $known} {
                error "$where: instance $name connects $pin, which $cell has no pin of"
            }
        }
        # block net of each cell port
        set map [dict create VDD VDD VSS VSS]
        foreach pin [dict get $derived inputs] {
            if {![dict exists $pins $pin] || [dict get $pins $pin] eq ""} {
                error "$where: input $pin of $name ($cell) is unconnected"
            }
            dict set map $pin [dict get $pins $pin]
        }
        foreach pin [dict get $derived outputs] {
            if {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
                set net [dict get $pins $pin]
                if {[string match {1'*} $net]} {
                    error "$where: output $pin of $name drives the constant $net"
                }
                dict set map $pin $net
            } else {
                dict set map $pin "$name/$pin"
            }
        }
        set clock [dict get $derived clock]
        if {$clock ne ""} {
            lappend clock_pins [list $name $clock [dict get $map $clock] $line]
        }
        foreach stage [dict get $derived stages] {
            set id "$name/[dict get $stage name]"
            set local_nets [list [dict get $stage output] {*}[dict get $stage inputs]]
            set block_nets {}
            foreach net $local_nets {
                if {[dict exists $map $net]} {
                    lappend block_nets [dict get $map $net]
                } else {
                    lappend block_nets "$name/$net"
                }
            }
            set output [lindex $block_nets 0]
            set stage_inputs {}
            foreach local [lrange $local_nets 1 end] net [lrange $block_nets 1 end] {
                set arc [expr {[dict exists $stage arcs $local] ? [dict get $stage arcs $local] : ""}]
                set role [expr {$local eq $clock ? "clock" : "data"}]
                lappend stage_inputs [list $net $arc $role $local]
                dict lappend loads $net [list $id $local]
            }
            if {[dict exists $drivers $output]} {
                error "$where: $output is driven by $id and by [dict get $driver_line $output]"
            }
            dict set drivers $output $id
            dict set driver_line $output "$id (line $line)"
            dict set stages $id [dict create instance $name cell $cell line $line \
                name [dict get $stage name] kind [dict get $stage kind] output $output \
                inputs $stage_inputs]
        }
    }
    # every stage input is driven
    dict for {id stage} $stages {
        foreach input [dict get $stage inputs] {
            set net [lindex $input 0]
            if {[string match {1'*} $net]} {
                dict set drivers $net constant
                continue
            }
            if {![dict exists $drivers $net]} {
                error "$path:[dict get $stage line]: input [lindex $input 3] of [dict get $stage instance] ([dict get $stage cell]) is on net $net, which nothing drives"
            }
        }
    }
    foreach bit $outputs {
        if {![dict exists $drivers $bit]} {
            error "$path:[dict get $port_line $bit]: output port $bit is driven by nothing"
        }
        if {[dict get $drivers $bit] eq "port"} {
            error "$path:[dict get $port_line $bit]: output port $bit is joined to an input port"
        }
    }
    set block [dict create path $path module [dict get $module module] \
        instances [dict get $module instances] stages $stages loads $loads drivers $drivers \
        inputs $inputs outputs $outputs]
    return [chain_clock $block $clock_pins]
}

# The one-clock rule: every clock pin traces back, through static stages of
# one data input and an even count of inversions, to the same input port.
proc ::gusset::chain_clock {block clock_pins} {
    set path [dict get $block path]
    set stages [dict get $block stages]
    set drivers [dict get $block drivers]
    set root ""
    set root_from ""
    set tree_nets {}
    set tree_stages {}
    foreach pin $clock_pins {
        lassign $pin name port net line
        set parity 0
        set trail {}
        set current $net
        while 1 {
            if {$current ni $tree_nets} {lappend tree_nets $current}
            set driver [dict get $drivers $current]
            if {$driver eq "port"} break
            if {$driver eq "constant"} {
                error "$path:$line: rule clock: the clock pin $port of $name is on the constant $current"
            }
            set stage [dict get $stages $driver]
            set data [lmap input [dict get $stage inputs] {
                expr {[lindex $input 2] eq "data" ? $input : [continue]}
            }]
            if {[dict get $stage kind] in $::gusset::clocked_kinds || [llength $data] != 1} {
                error "$path:$line: rule clock: the clock pin $port of $name is on $current, which $driver ([dict get $stage kind]) drives; a clock comes from an input port through buffers"
            }
            set arc [lindex $data 0 1]
            if {$arc eq ""} {
                error "$path:$line: rule clock: the clock pin $port of $name is on $current, which $driver drives whatever its input does"
            }
            if {$arc eq "X"} {set parity X} elseif {$parity ne "X"} {set parity [expr {$parity ^ $arc}]}
            lappend trail $driver
            if {$driver ni $tree_stages} {lappend tree_stages $driver}
            set current [lindex $data 0 0]
            if {[llength $trail] > [dict size $stages]} {
                error "$path:$line: rule clock: the clock of $name runs in a loop"
            }
        }
        if {$parity ne "0"} {
            error "$path:$line: rule clock: the clock pin $port of $name comes from $current inverted (through [join $trail {, }]); every clocked cell takes the same clock edge"
        }
        if {$root eq ""} {
            set root $current
            set root_from "$name (line $line)"
        } elseif {$current ne $root} {
            error "$path:$line: rule clock: the clock pin $port of $name is on $current, but $root_from is on $root; one clock drives every clocked cell"
        }
    }
    # no data input sits on the clock tree
    dict for {id stage} $stages {
        if {$id in $tree_stages} continue
        foreach input [dict get $stage inputs] {
            lassign $input net arc role local
            if {$role eq "data" && $net in $tree_nets} {
                error "$path:[dict get $stage line]: rule clock: the clock net $net drives the data input $local of [dict get $stage instance] ([dict get $stage cell])"
            }
        }
    }
    dict set block clock $root
    dict set block clock_nets $tree_nets
    dict set block clock_stages $tree_stages
    return $block
}

proc ::gusset::chain_type {kind} {
    switch -- $kind {
        n-latch - n-dynamic {return n}
        p-latch - p-dynamic {return p}
    }
    return ""
}

proc ::gusset::chain_describe {block id} {
    if {![dict exists $block stages $id]} {return $id}
    set stage [dict get $block stages $id]
    return "$id ([dict get $stage kind])"
}

# "instances: u1 (gs_cell, line 4), ..." for the instances of a list of ids
proc ::gusset::chain_instances {block ids} {
    set seen {}
    set parts {}
    foreach id $ids {
        if {![dict exists $block stages $id]} continue
        set stage [dict get $block stages $id]
        set name [dict get $stage instance]
        if {$name in $seen} continue
        lappend seen $name
        lappend parts "$name ([dict get $stage cell], line [dict get $stage line])"
    }
    return "instances: [join $parts {, }]"
}

proc ::gusset::chain_where {block id} {
    if {[dict exists $block stages $id]} {
        return "[dict get $block path]:[dict get $block stages $id line]"
    }
    return [dict get $block path]
}

# Walk from every source through static stages; returns the adjacency of
# blocks: dict {source target} -> dict parity -> example path of ids.
proc ::gusset::chain_adjacency {block} {
    set stages [dict get $block stages]
    set loads [dict get $block loads]
    set clock_nets [dict get $block clock_nets]
    set clock_stages [dict get $block clock_stages]

    # static stages may not form a loop
    set colour [dict create]
    dict for {id stage} $stages {
        if {[dict get $stage kind] in $::gusset::clocked_kinds || $id in $clock_stages} continue
        chain_static_loop $block $id colour {}
    }

    set sources {}
    foreach bit [dict get $block inputs] {
        if {$bit ni $clock_nets} {lappend sources [list $bit $bit]}
    }
    dict for {net driver} [dict get $block drivers] {
        if {$driver eq "constant"} {lappend sources [list $net $net]}
    }
    dict for {id stage} $stages {
        if {[dict get $stage kind] in $::gusset::clocked_kinds} {
            lappend sources [list $id [dict get $stage output]]
        }
    }
    set adjacency [dict create]
    foreach source $sources {
        lassign $source from net
        set visited [dict create]
        set stack [list [list $net 0 [list $from]]]
        while {[llength $stack]} {
            set top [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            lassign $top net parity trail
            if {[dict exists $visited $net,$parity]} continue
            dict set visited $net,$parity 1
            if {$net in [dict get $block outputs]} {
                set key [list $from "port $net"]
                if {![dict exists $adjacency $key $parity]} {
                    dict set adjacency $key $parity [concat $trail [list "port $net"]]
                }
            }
            if {![dict exists $loads $net]} continue
            foreach load [dict get $loads $net] {
                lassign $load id local
                set stage [dict get $stages $id]
                if {$id in $clock_stages} continue
                set input [lsearch -inline -index 3 [dict get $stage inputs] $local]
                if {[lindex $input 2] eq "clock"} continue
                if {[dict get $stage kind] in $::gusset::clocked_kinds} {
                    set key [list $from $id]
                    if {![dict exists $adjacency $key $parity]} {
                        dict set adjacency $key $parity [concat $trail [list $id]]
                    }
                    continue
                }
                set arc [lindex $input 1]
                if {$arc eq ""} continue
                set next [expr {$arc eq "X" || $parity eq "X" ? "X" : ($parity ^ $arc)}]
                lappend stack [list [dict get $stage output] $next [concat $trail [list $id]]]
            }
        }
    }
    return $adjacency
}

proc ::gusset::chain_static_loop {block id colourVar trail} {
    upvar $colourVar colour
    if {[dict exists $colour $id]} {
        if {[dict get $colour $id] eq "open"} {
            set loop [lrange $trail [lsearch $trail $id] end]
            error "[chain_where $block $id]: rule chain: the static stages [join $loop { -> }] form a loop with no clocked block; [chain_instances $block $loop]"
        }
        return
    }
    dict set colour $id open
    set stage [dict get $block stages $id]
    set output [dict get $stage output]
    if {[dict exists $block loads $output]} {
        foreach load [dict get $block loads $output] {
            set next [lindex $load 0]
            set kind [dict get $block stages $next kind]
            if {$kind in $::gusset::clocked_kinds || $next in [dict get $block clock_stages]} continue
            chain_static_loop $block $next colour [concat $trail [list $id]]
        }
    }
    dict set colour $id done
}

# Describe a parity set for messages.
proc ::gusset::chain_parity_text {parities} {
    if {"X" in $parities || [llength $parities] > 1} {
        return "a static-nonmonotonic block (or paths of both parities) between them"
    }
    set parity [lindex $parities 0]
    return "[expr {$parity ? {an odd} : {an even}}] count of inverting blocks between them"
}

proc ::gusset::chain_rules {block} {
    variable chain_limit
    set stages [dict get $block stages]
    set adjacency [chain_adjacency $block]
    set violations {}

    # Table 1, for every adjacent pair of blocks
    set pair_count 0
    dict for {key paths} $adjacency {
        lassign $key from to
        if {![dict exists $stages $to]} continue
        incr pair_count
        set to_kind [dict get $stages $to kind]
        if {[dict exists $stages $from]} {
            set from_kind [dict get $stages $from kind]
        } else {
            set from_kind input
        }
        set parities [dict keys $paths]
        set need ""
        set impossible 0
        if {$from_kind eq "input" || $to_kind in {n-latch p-latch}} {
            # chain input into any block, any block into a latch: no restriction
        } elseif {$from_kind in {n-latch p-latch}} {
            # A latch of the other type starts the next chain, as the TSPC
            # register's p-latch does. While it holds it can only move away
            # from the level that makes the dynamic block evaluate, so the
            # count between them must be even.
            if {[chain_type $from_kind] eq [chain_type $to_kind]} {
                set impossible 1
            } else {
                set need 0
            }
        } elseif {$from_kind eq $to_kind} {
            set need 1
        } else {
            set impossible 1
        }
        set example [dict get $paths [lindex $parities 0]]
        if {$impossible} {
            lappend violations "[chain_where $block $from]: rule table 1: a $from_kind output into a $to_kind input is not possible; chain [join $example { -> }]; [chain_instances $block $example]"
        } elseif {$need ne ""} {
            set bad [lmap parity $parities {expr {$parity eq $need ? [continue] : $parity}}]
            if {[llength $bad]} {
                set example [dict get $paths [lindex $bad 0]]
                set count [expr {$need ? "an odd" : "an even"}]
                lappend violations "[chain_where $block $from]: rule table 1, parity: a $from_kind output into a $to_kind input needs $count count of inverting blocks, and the chain has [chain_parity_text $parities]; chain [join $example { -> }]; [chain_instances $block $example]"
            }
        }
    }

    # chains: paths of same-type blocks from a chain input to a chain end
    set successors [dict create]
    set starts {}
    set exits {}
    dict for {key paths} $adjacency {
        lassign $key from to
        set from_type [expr {[dict exists $stages $from] ? [chain_type [dict get $stages $from kind]] : ""}]
        if {![dict exists $stages $to]} {
            # a block output that reaches a block port ends a chain there
            if {$from_type ne "" && $from ni $exits} {lappend exits $from}
            continue
        }
        set to_type [chain_type [dict get $stages $to kind]]
        if {$from_type eq $to_type} {
            dict lappend successors $from $to
        } else {
            if {$to ni $starts} {lappend starts $to}
            if {$from_type ne "" && $from ni $exits} {lappend exits $from}
        }
    }
    set chains 0
    foreach start $starts {
        set stack [list [list $start]]
        while {[llength $stack]} {
            set chain [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set last [lindex $chain end]
            set next {}
            if {[dict exists $successors $last]} {set next [dict get $successors $last]}

            # A block whose output leaves the chain's type, or has no load of
            # its type, ends a chain; one with fan-out may also continue.
            if {![llength $next] || $last in $exits} {
                incr chains
                if {$chains > $chain_limit} {
                    error "[dict get $block path]: more than $chain_limit data chains; the check stops undecided"
                }
                set problem [chain_configuration $block $adjacency $chain]
                if {$problem ne "" && $problem ni $violations} {lappend violations $problem}
            }
            foreach to $next {
                if {$to in $chain} {
                    set loop [concat [lrange $chain [lsearch $chain $to] end] [list $to]]
                    set text "[chain_where $block $to]: rule chain: a data chain reaches itself through [join $loop { -> }]; [chain_instances $block $loop]"
                    if {$text ni $violations} {lappend violations $text}
                    continue
                }
                lappend stack [concat $chain [list $to]]
            }
        }
    }
    # a loop of same-type blocks that no chain input reaches
    dict for {from tos} $successors {
        if {$from in $starts} continue
        set reached 0
        foreach start $starts {
            if {[chain_reaches $successors $start $from]} {set reached 1; break}
        }
        if {!$reached} {
            lappend violations "[chain_where $block $from]: rule chain: [chain_describe $block $from] lies on a loop of same-type blocks that no chain input reaches; [chain_instances $block [list $from {*}$tos]]"
        }
    }
    return [dict create violations $violations chains $chains pairs $pair_count]
}

proc ::gusset::chain_reaches {successors from target} {
    set seen [list $from]
    set stack [list $from]
    while {[llength $stack]} {
        set node [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        if {$node eq $target} {return 1}
        if {![dict exists $successors $node]} continue
        foreach next [dict get $successors $node] {
            if {$next ni $seen} {
                lappend seen $next
                lappend stack $next
            }
        }
    }
    return 0
}

# The configuration rule for one data chain (a list of block ids). Returns
# "" or the violation.
proc ::gusset::chain_configuration {block adjacency chain} {
    set stages [dict get $block stages]
    set kinds [lmap id $chain {dict get $stages $id kind}]
    set type [chain_type [lindex $kinds 0]]
    set latches [lmap kind $kinds {expr {$kind in {n-latch p-latch} ? $kind : [continue]}}]
    set dynamics [lmap kind $kinds {expr {$kind in {n-dynamic p-dynamic} ? $kind : [continue]}}]
    # the static stages of the chain, for the message
    set full [list [lindex $chain 0]]
    set failed_pair ""
    set good 0
    for {set i 0} {$i < [llength $chain] - 1} {incr i} {
        set from [lindex $chain $i]
        set to [lindex $chain [expr {$i + 1}]]
        set paths [dict get $adjacency [list $from $to]]
        set parities [dict keys $paths]
        set full [concat $full [lrange [dict get $paths [lindex $parities 0]] 1 end]]
        set from_kind [lindex $kinds $i]
        set to_kind [lindex $kinds [expr {$i + 1}]]
        if {$to_kind in {n-latch p-latch}} {
            if {$parities eq "0"} {
                set good 1
            } elseif {$failed_pair eq ""} {
                set failed_pair [list $from $to $parities]
            }
        }
    }
    set single [expr {[llength $latches] == 1 && [lindex $kinds end] in {n-latch p-latch} && ![llength $dynamics]}]
    if {$good || $single} {return ""}
    set where [chain_where $block [lindex $chain 0]]
    set rule "a data chain needs a dynamic block and a latch, or two latches, with an even count of inverting blocks between them, or a single latch as its last block and no dynamic block (fo-data chain)"
    if {![llength $latches]} {
        return "$where: rule configuration: the $type-data chain [join $full { -> }] holds no latch; $rule; [chain_instances $block $full]"
    }
    if {$failed_pair ne ""} {
        lassign $failed_pair from to parities
        return "$where: rule configuration, parity: in the $type-data chain [join $full { -> }], [chain_describe $block $from] and [chain_describe $block $to] have [chain_parity_text $parities]; $rule; [chain_instances $block $full]"
    }
    return "$where: rule configuration: the $type-data chain [join $full { -> }] has its latch first and a dynamic block after it; $rule; [chain_instances $block $full]"
}
