# characterise: pin capacitance, input energy and leakage

namespace eval ::gusset::char {}

# A run that moves PIN up and down twice in each assignment of the other
# inputs (clock included), at every slew of the grid, with the least loads.
proc ::gusset::char::pin_job {ctx pin name} {
    variable slews
    variable tstep
    set info [dict get $ctx info]
    set vdd [dict get $ctx corner vdd]
    set inputs [dict get $info data]
    if {[dict get $info clock] ne ""} {lappend inputs [dict get $info clock]}
    set others [lmap net $inputs {expr {$net eq $pin ? [continue] : $net}}]
    set fast [num [ramp [set [namespace current]::fast_slew]]]
    set step [expr {[longest_ramp] + 1.0e-9}]
    set events [dict create]
    set init [dict create $pin 0]
    foreach net $others {dict set init $net 0}
    set t 0.2e-9
    set segments {}
    foreach side [vectors $others] {
        dict for {net level} $side {
            dict lappend events $net [list [num $t] $level $fast]
        }
        set t [expr {$t + 0.8e-9}]
        set edges {}
        foreach level {1 0 1 0} {
            dict lappend events $pin [list [num $t] $level sl/0.6]
            lappend edges [list $t $level]
            set t [expr {$t + $step}]
        }
        lappend segments [list $side $edges]
    }
    set timeline [dict create init $init events $events]
    set lines [timeline_lines $ctx $timeline]
    set p [string tolower $pin]
    set control ""
    set keys {}
    set k 0
    foreach slew $slews {
        append control "alterparam sl = ${slew}n\nreset\ntran $tstep [num $t]\n"
        set e 0
        foreach segment $segments {
            foreach edge [lindex $segment 1] {
                lassign $edge start level
                set end [num [expr {$start + $step - 0.05e-9}]]
                set quiet [num [expr {$start + $step - 0.3e-9}]]
                set key ${k}_$e
                append control "meas tran q_$key integ i(v$p) from=[num $start] to=$end\n"
                set b0 [num [expr {$start - 0.25e-9}]]
                set b1 [num [expr {$start - 0.02e-9}]]
                append control [join [supply_measures p_$key [num $start] $end $b0 $b1 $quiet $end] \n] \n
                lappend keys q_$key {*}[supply_keys p_$key]
                foreach out [dict get $info outputs] {
                    set o [string tolower $out]
                    append control "meas tran ob_${key}_$o find v($o) at=[num [expr {$start - 0.02e-9}]]\n"
                    append control "meas tran oa_${key}_$o find v($o) at=$end\n"
                    lappend keys ob_${key}_$o oa_${key}_$o
                }
                incr e
            }
        }
        incr k
    }
    set params [dict create sl [lindex $slews 0]n]
    set deck [deck $ctx "pin $pin" $params $lines $control]
    return [dict create name $name deck $deck keys $keys pin $pin segments $segments step $step]
}

# Results of a pin run: a dict
#   rise_capacitance fall_capacitance   pF, at the middle slew of the grid
#   rise_power fall_power               pJ over the slews, from the edges that move no
#                                       output (empty where every edge moves one)
proc ::gusset::char::pin_results {ctx job text} {
    variable slews
    variable middle
    set values [values $text [dict get $job keys] [dict get $job name]]
    set vdd [dict get $ctx corner vdd]
    set info [dict get $ctx info]
    set length [expr {[dict get $job step] - 0.05e-9}]
    set reference [expr {[llength $slews] / 2}]
    set result [dict create rise_power {} fall_power {}]
    set k 0
    foreach slew $slews {
        set sums [dict create rise {} fall {}]
        set charges [dict create rise {} fall {}]
        set e 0
        foreach segment [dict get $job segments] {
            foreach edge [lindex $segment 1] {
                set key ${k}_$e
                set dir [expr {[lindex $edge 1] ? "rise" : "fall"}]
                set charge [dict get $values q_$key]
                dict lappend charges $dir [expr {abs($charge) / $vdd * 1e12}]
                set moved 0
                foreach out [dict get $info outputs] {
                    set o [string tolower $out]
                    set before [expr {[dict get $values ob_${key}_$o] > $middle * $vdd}]
                    set after [expr {[dict get $values oa_${key}_$o] > $middle * $vdd}]
                    if {$before != $after} {set moved 1}
                }
                if {!$moved} {
                    set before [expr {[ramp $slew] / 2}]
                    set energy [supply_energy $values p_$key $vdd $before [expr {$length - $before}]]
                    dict lappend sums $dir [expr {$energy * 1e12}]
                }
                incr e
            }
        }
        if {$k == $reference} {
            foreach dir {rise fall} {
                dict set result ${dir}_capacitance [mean [dict get $charges $dir]]
            }
        }
        foreach dir {rise fall} {
            if {[llength [dict get $sums $dir]]} {
                dict lappend result ${dir}_power [mean [dict get $sums $dir]]
            }
        }
        incr k
    }
    foreach dir {rise fall} {
        if {[llength [dict get $result ${dir}_power]] != [llength $slews]} {dict set result ${dir}_power {}}
    }
    return $result
}

proc ::gusset::char::mean {list} {
    if {![llength $list]} {error "characterise: the mean of nothing"}
    return [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
}

# The states of the cell: each input vector, with each output level that the
# switch-level model reaches there from all inputs low and from all inputs
# high (data first, then the clock; a latch whose data may not move while it
# holds is opened first). Returns a list of {values levels driven}, with
# DRIVEN a dict output -> 1 where a network drives it, 0 where it floats.
proc ::gusset::char::leakage_states {info} {
    set stages [dict get $info stages]
    set data [dict get $info data]
    set clock [dict get $info clock]
    set inputs $data
    if {$clock ne ""} {lappend inputs $clock}
    set open ""
    if {[dict get $info kind] eq "latch" && [dict get $info static_hold]} {
        set open [dict create $clock [dict get $info enable]]
    }
    set states {}
    foreach v [vectors $inputs] {
        foreach from {0 1} {
            set state [start_state $stages $from]
            set levels [dict map {net level} $v {set from}]
            set state [settle $stages $levels $state]
            set steps [list [dict filter $v key {*}$data]]
            if {$clock ne ""} {
                if {[dict size $open]} {set steps [linsert $steps 0 $open]}
                lappend steps [dict filter $v key $clock]
            }
            foreach step $steps {
                set levels [dict merge $levels $step]
                set state [settle $stages $levels $state]
            }
            set outs [dict create]
            set driven [dict create]
            foreach out [dict get $info outputs] {
                dict set outs $out [dict get $state $out]
                # whether a network drives the output here, or it floats
                foreach stage $stages {
                    if {[dict get $stage output] ne $out} continue
                    set level [::gusset::stage_level [dict get $stage up] [dict get $stage down] \
                        [dict get $stage winner] [dict merge $state $levels]]
                    dict set driven $out [expr {$level ne "Z"}]
                }
            }
            set entry [list $v $outs $driven]
            if {$entry ni $states} {lappend states $entry}
        }
    }
    return $states
}

# One operating point of a state: the inputs held by DC sources and each
# output started (.nodeset) at its level. Prints the power that all sources
# deliver (W) and each output's voltage.
proc ::gusset::char::leakage_job {ctx state name} {
    set info [dict get $ctx info]
    set vdd [dict get $ctx corner vdd]
    lassign $state values outs driven
    set lines {}
    set power {-(vdd_v*i(vvdd) + vdd_v*i(vvnw)}
    dict for {pin level} $values {
        set p [string tolower $pin]
        lappend lines "v$p $p 0 dc [num [expr {$level * $vdd}]]"
        append power " + [num [expr {$level * $vdd}]]*i(v$p)"
    }
    append power ")"
    set power [string map [list vdd_v [num $vdd]] $power]
    dict for {out level} $outs {
        set o [string tolower $out]
        lappend lines "cl_$o $o 0 [lindex [output_loads [dict get $ctx least $out]] 0]p"
        if {[dict get $info kind] ne "combinational"} {
            lappend lines ".nodeset v($o)=[num [expr {$level * $vdd}]]"
        }
    }
    set control "op
let lk = $power
print lk
"
    set keys lk
    foreach out [dict keys $outs] {
        set o [string tolower $out]
        append control "let o_$o = v($o)
print o_$o
"
        lappend keys o_$o
    }
    set deck [deck $ctx "leakage at [condition $values]" {} $lines $control]
    return [dict create name $name deck $deck keys $keys state $state]
}

# One leakage state: {when power_nW levels driven stated vdd}, with the output
# levels of the operating point (the stated level where the point keeps it,
# else the one it found), whether a network drives each output, and the
# levels that the state names (empty for a combinational cell).
proc ::gusset::char::leakage_result {ctx job text} {
    variable middle
    set values [values $text [dict get $job keys] [dict get $job name]]
    set vdd [dict get $ctx corner vdd]
    set info [dict get $ctx info]
    lassign [dict get $job state] inputs outs driven
    set when $inputs
    set volts [dict create]
    foreach out [dict keys $outs] {
        set level [dict get $values o_[string tolower $out]]
        dict set volts $out $level
        if {[dict get $info kind] ne "combinational"} {dict set when $out [dict get $outs $out]}
    }
    set stated [expr {[dict get $info kind] eq "combinational" ? "" : $outs}]
    return [list [condition $when] [expr {[dict get $values lk] * 1e9}] $volts $driven $stated $vdd]
}
