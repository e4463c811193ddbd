# E-TSPC stages of a cell

# A stage is evaluated at switch level over its gate inputs. Where both networks
# conduct, the network without the clocked device sets the level, as in the
# ratioed NMOS-like latches.
namespace eval ::gusset {
    # gate inputs of one stage that are enumerated
    variable stage_input_limit 12
    # conduction paths of one network
    variable stage_path_limit 4096
}

# Simple paths from net FROM to RAIL through the devices of one stage.
# Returns a list of paths, each a list of device indices.
proc ::gusset::stage_paths {devices from rail where} {
    variable stage_path_limit
    set other [expr {$rail eq "VDD" ? "VSS" : "VDD"}]
    set paths {}
    set stack [list [list $from [list $from] {}]]
    while {[llength $stack]} {
        set top [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        lassign $top net seen path
        set index -1
        foreach device $devices {
            incr index
            if {$index in $path} continue
            set drain [dict get $device d]
            set source [dict get $device s]
            if {$drain eq $net} {
                set next $source
            } elseif {$source eq $net} {
                set next $drain
            } else {
                continue
            }
            if {$next eq $other || $next in $seen} continue
            set longer [concat $path $index]
            if {$next eq $rail} {
                lappend paths $longer
                if {[llength $paths] > $stage_path_limit} {
                    error "$where: the stage of $from has more than $stage_path_limit conduction paths to $rail"
                }
                continue
            }
            lappend stack [list $next [concat $seen [list $next]] $longer]
        }
    }
    return $paths
}

# The products of literals under which a network conducts: a list of
# products, each a sorted list of literals "NET" (on when high) or "~NET"
# (on when low). A gate on VDD or VSS is a constant.
proc ::gusset::stage_products {devices paths} {
    set products {}
    foreach path $paths {
        set literals {}
        set never 0
        foreach index $path {
            set device [lindex $devices $index]
            set gate [dict get $device g]
            set high [expr {[dict get $device type] eq "n"}]
            if {$gate eq "VDD" || $gate eq "VSS"} {
                if {($gate eq "VDD") != $high} {set never 1}
                continue
            }
            set literal [expr {$high ? $gate : "~$gate"}]
            set opposite [expr {$high ? "~$gate" : $gate}]
            if {$opposite in $literals} {set never 1}
            if {$literal ni $literals} {lappend literals $literal}
        }
        if {$never} continue
        set literals [lsort $literals]
        if {$literals ni $products} {lappend products $literals}
    }
    return $products
}

# Whether any product conducts, with VALUES a dict of net levels (0 or 1).
proc ::gusset::products_conduct {products values} {
    foreach product $products {
        set on 1
        foreach literal $product {
            if {[string index $literal 0] eq "~"} {
                if {[dict get $values [string range $literal 1 end]]} {set on 0; break}
            } elseif {![dict get $values $literal]} {
                set on 0
                break
            }
        }
        if {$on} {return 1}
    }
    return 0
}

# Whether every product holds a literal of NET.
proc ::gusset::products_hold {products net} {
    foreach product $products {
        if {$net ni $product && "~$net" ni $product} {return 0}
    }
    return [expr {[llength $products] > 0}]
}

# Level of a stage output: 1, 0 or Z, with the winner of a fight.
proc ::gusset::stage_level {up down winner values} {
    set pull_up [products_conduct $up $values]
    set pull_down [products_conduct $down $values]
    if {$pull_up && !$pull_down} {return 1}
    if {$pull_down && !$pull_up} {return 0}
    if {!$pull_up} {return Z}
    switch -- $winner {
        up {return 1}
        down {return 0}
    }
    return F
}

proc ::gusset::stage_assignment {inputs code} {
    set values [dict create]
    set bit [llength $inputs]
    foreach net $inputs {
        incr bit -1
        dict set values $net [expr {($code >> $bit) & 1}]
    }
    return $values
}

# Derive the stages of a netlist read by netlist_read. Returns a dict:
#   stages   list of stage dicts (netlist order): name output kind inputs
#            up down winner arcs devices where (arcs: input -> 0, 1 or X,
#            the parity of the stage alone from that gate input)
#   inputs   signal ports that are no stage output
#   outputs  signal ports that are stage outputs
#   clock    the clock port, or ""
proc ::gusset::cell_stages {netlist} {
    variable stage_input_limit
    set devices [dict get $netlist devices]
    set ports [dict get $netlist ports]
    set clock [dict get $netlist notes clock]
    set path [dict get $netlist path]
    set supplies {VDD VSS VNW VSUB}
    set gates {}
    foreach device $devices {
        set gate [dict get $device g]
        if {$gate ni $gates} {lappend gates $gate}
    }

    set stages {}
    set outputs_seen {}
    foreach group [stages_of $devices] {
        set where [dict get [lindex $group 0] where]
        set names [lmap device $group {dict get $device name}]
        set channel {}
        foreach device $group {
            foreach key {d s} {
                set net [dict get $device $key]
                if {$net ni {VDD VSS} && $net ni $channel} {lappend channel $net}
            }
        }
        set outs {}
        foreach net $channel {
            if {$net in $ports || $net in $gates} {lappend outs $net}
        }
        if {[llength $outs] != 1} {
            error "$where: the stage of [join $names {, }] drives [llength $outs] nets seen by a gate or a port ([join $outs {, }]); a stage drives one"
        }
        set out [lindex $outs 0]
        if {$out in $supplies} {
            error "$where: the stage of [join $names {, }] drives the supply $out"
        }
        set inputs {}
        foreach device $group {
            set gate [dict get $device g]
            if {$gate in {VDD VSS} || $gate in $inputs} continue
            if {$gate eq $out} {
                error "$where: the stage of $out feeds its own gate (device [dict get $device name]); a keeper or a loop inside a stage is not read"
            }
            if {$gate in {VNW VSUB}} {
                error "$where: device [dict get $device name] has its gate on $gate"
            }
            lappend inputs $gate
        }
        if {[llength $inputs] > $stage_input_limit} {
            error "$where: the stage of $out has [llength $inputs] gate inputs, above the $stage_input_limit that are evaluated"
        }
        set up [stage_products $group [stage_paths $group $out VDD $where]]
        set down [stage_products $group [stage_paths $group $out VSS $where]]
        if {![llength $up]} {error "$where: the stage of $out has no pull-up path"}
        if {![llength $down]} {error "$where: the stage of $out has no pull-down path"}
        set clocked [expr {$clock ne "" && $clock in $inputs}]

        # in a fight the network that does not hold the clock wins
        set winner ""
        if {$clocked} {
            set up_clocked [products_hold $up $clock]
            set down_clocked [products_hold $down $clock]
            if {$up_clocked && !$down_clocked} {set winner down}
            if {$down_clocked && !$up_clocked} {set winner up}
        }

        # levels over every input assignment
        set table {}
        set fights 0
        set count [expr {1 << [llength $inputs]}]
        for {set code 0} {$code < $count} {incr code} {
            set values [stage_assignment $inputs $code]
            if {[products_conduct $up $values] && [products_conduct $down $values]} {incr fights}
            set level [stage_level $up $down $winner $values]
            if {$level eq "F"} {
                error "$where: both networks of the stage of $out conduct at [stage_describe $values], and neither holds the clock, so its level is not known"
            }
            lappend table $level
        }
        # a winner only where a fight happens
        if {!$fights} {set winner ""}

        if {$clocked} {
            set phases {0 {} 1 {}}
            for {set code 0} {$code < $count} {incr code} {
                set level [lindex $table $code]
                set phase [dict get [stage_assignment $inputs $code] $clock]
                if {$level ni [dict get $phases $phase]} {dict lappend phases $phase $level}
            }
            set low [lsort [dict get $phases 0]]
            set high [lsort [dict get $phases 1]]
            if {$low eq {1} && "Z" in $high && "0" in $high && "1" ni $high} {
                set kind n-dynamic
            } elseif {$high eq {0} && "Z" in $low && "1" in $low && "0" ni $low} {
                set kind p-dynamic
            } elseif {"Z" ni $high && "Z" in $low} {
                set kind n-latch
            } elseif {"Z" ni $low && "Z" in $high} {
                set kind p-latch
            } else {
                error "$where: the stage of $out with clock $clock is none of n-dynamic, p-dynamic, n-latch and p-latch (levels with $clock low: [join $low {, }]; high: [join $high {, }])"
            }
        } else {
            set code [lsearch -exact $table Z]
            if {$code >= 0} {
                set values [stage_assignment $inputs $code]
                set why [expr {$clock eq "" ? "the cell names no clock" : "none of its gates is the clock $clock"}]
                error "$where: the stage of $out floats at [stage_describe $values], but $why"
            }
            set kind static
        }

        # the parity of the stage alone from each gate input
        set arcs [dict create]
        set bit [llength $inputs]
        foreach input $inputs {
            incr bit -1
            set rising 0
            set falling 0
            for {set code 0} {$code < $count} {incr code} {
                if {($code >> $bit) & 1} continue
                set before [lindex $table $code]
                set after [lindex $table [expr {$code | (1 << $bit)}]]
                if {$before eq "0" && $after eq "1"} {set rising 1}
                if {$before eq "1" && $after eq "0"} {set falling 1}
            }
            if {$rising && $falling} {
                dict set arcs $input X
            } elseif {$falling} {
                dict set arcs $input 1
            } elseif {$rising} {
                dict set arcs $input 0
            }
        }
        lappend stages [dict create output $out kind $kind inputs $inputs up $up down $down \
            winner $winner arcs $arcs devices $names where $where table $table]
        lappend outputs_seen $out
    }

    # static kinds from the parities inside the cell
    set stages [stage_static_kinds $stages]

    set signal [lmap port $ports {expr {$port in $supplies ? [continue] : $port}}]
    set outputs [lmap port $signal {expr {$port in $outputs_seen ? $port : [continue]}}]
    set inputs [lmap port $signal {expr {$port in $outputs_seen ? [continue] : $port}}]
    if {$clock ne "" && $clock in $outputs} {
        error "[dict get $netlist subckt_where]: the clock $clock is driven inside the cell"
    }
    return [dict create stages $stages inputs $inputs outputs $outputs clock $clock]
}

proc ::gusset::stage_describe {values} {
    return [join [lmap {net level} $values {string cat $net = $level}] {, }]
}

# Kinds of the static stages, each after the static stages that feed it. A
# stage is nonmonotonic where paths of both parities from one atom (a cell
# input, a clocked output or a nonmonotonic output) meet in it, and otherwise
# takes the sense of its own gate inputs.
proc ::gusset::stage_static_kinds {stages} {
    set by_output [dict create]
    set index 0
    foreach stage $stages {
        dict set by_output [dict get $stage output] $index
        incr index
    }
    # order the static stages
    set order {}
    set state [dict create]
    set index 0
    foreach stage $stages {
        if {[dict get $stage kind] eq "static"} {
            stage_visit $stages $by_output $index state order {}
        }
        incr index
    }
    # parity sets of every atom at every static output
    set reach [dict create]
    foreach index $order {
        set stage [lindex $stages $index]
        set sets [dict create]
        dict for {input arc} [dict get $stage arcs] {
            set source_stage ""
            if {[dict exists $by_output $input]} {
                set source_stage [lindex $stages [dict get $by_output $input]]
            }
            if {$source_stage ne "" && [dict get $source_stage kind] in {static-inverting static-noninverting}} {
                set upstream [dict get $reach $input]
            } else {
                set upstream [dict create $input {0}]
            }
            dict for {atom parities} $upstream {
                foreach parity $parities {
                    set combined [expr {$arc eq "X" || $parity eq "X" ? "X" : ($arc ^ $parity)}]
                    if {![dict exists $sets $atom] || $combined ni [dict get $sets $atom]} {
                        dict lappend sets $atom $combined
                    }
                }
            }
        }
        set mixed 0
        dict for {atom parities} $sets {
            if {[llength $parities] > 1 || "X" in $parities} {set mixed 1}
        }
        set own [lsort -unique [dict values [dict get $stage arcs]]]
        if {$mixed || [llength $own] != 1 || $own eq "X"} {
            set kind static-nonmonotonic
        } elseif {$own eq "1"} {
            set kind static-inverting
        } else {
            set kind static-noninverting
        }
        dict set stage kind $kind
        lset stages $index $stage
        dict set reach [dict get $stage output] $sets
    }
    return $stages
}

proc ::gusset::stage_visit {stages by_output index stateVar orderVar trail} {
    upvar $stateVar state $orderVar order
    if {[dict exists $state $index]} {
        if {[dict get $state $index] eq "open"} {
            set loop [lmap i [concat [lrange $trail [lsearch $trail $index] end]] {
                dict get [lindex $stages $i] output
            }]
            set stage [lindex $stages $index]
            error "[dict get $stage where]: the static stages of [join $loop {, }] form a loop"
        }
        return
    }
    dict set state $index open
    set stage [lindex $stages $index]
    foreach input [dict get $stage inputs] {
        if {![dict exists $by_output $input]} continue
        set upstream [dict get $by_output $input]
        if {[dict get [lindex $stages $upstream] kind] ne "static"} continue
        stage_visit $stages $by_output $upstream state order [concat $trail $index]
    }
    dict set state $index done
    lappend order $index
}

# Compare the derived stages with the cell's annotations; any difference is
# an error at the annotation's line, or at the .subckt line for a stage that
# has no annotation.
proc ::gusset::stage_crosscheck {netlist derived} {
    set notes [dict get $netlist notes]
    set where_of [dict get $netlist where]
    set subckt [dict get $netlist subckt_where]
    set annotated [dict create]
    foreach note [dict get $notes stages] {
        lassign $note name kind output
        if {[dict exists $annotated $output]} {
            error "[dict get $where_of stage,$name]: a second stage annotation on $output"
        }
        dict set annotated $output [list $name $kind]
    }
    set names [dict create]
    foreach stage [dict get $derived stages] {
        set output [dict get $stage output]
        set kind [dict get $stage kind]
        if {![dict exists $annotated $output]} {
            error "$subckt: the stage of [join [dict get $stage devices] {, }] drives $output as $kind, and no \"*@ stage\" annotation names it"
        }
        lassign [dict get $annotated $output] name annotated_kind
        if {$annotated_kind ne $kind} {
            error "[dict get $where_of stage,$name]: stage $name is annotated $annotated_kind, but its devices ([join [dict get $stage devices] {, }]) make it $kind"
        }
        dict set names $output $name
    }
    dict for {output note} $annotated {
        if {![dict exists $names $output]} {
            set name [lindex $note 0]
            error "[dict get $where_of stage,$name]: stage $name names $output, which no stage of the devices drives"
        }
    }
    # dynamic nodes are the clocked stage outputs
    set dynamic {}
    foreach stage [dict get $derived stages] {
        if {[dict get $stage kind] in {n-latch p-latch n-dynamic p-dynamic}} {
            lappend dynamic [dict get $stage output]
        }
    }
    foreach net [dict get $notes dynamic] {
        if {$net ni $dynamic} {
            error "[dict get $where_of dynamic,$net]: $net is annotated dynamic, but no clocked stage drives it"
        }
    }
    foreach net $dynamic {
        if {$net ni [dict get $notes dynamic]} {
            error "$subckt: the clocked stage $net floats in one clock phase, and no \"*@ dynamic $net\" annotation names it"
        }
    }
    set stages {}
    foreach stage [dict get $derived stages] {
        dict set stage name [dict get $names [dict get $stage output]]
        lappend stages $stage
    }
    dict set derived stages $stages
    return $derived
}
