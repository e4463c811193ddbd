# characterise: ngspice decks

namespace eval ::gusset::char {
    # Liberty thresholds, as shares of VDD
    variable lower 0.2
    variable upper 0.8
    variable middle 0.5
    # ramp of the pins that are not measured, ns of slew
    variable fast_slew 0.02
    # simulator settings: the delay tables and the bisections need the tighter
    # truncation error (trtol 0.5 keeps slews and constraints within 1 ps of a
    # 2 ps fixed step, where the default is up to 3 ps off)
    variable options "method=gear reltol=1e-3 noinit"
    variable options_tables "method=gear reltol=1e-3 noinit trtol=0.5 chgtol=1e-16"
    variable tstep 10p
    variable tstep_bisection 20p
}

# Ramp duration (s) of a 20-80 % slew S in ns.
proc ::gusset::char::ramp {slew} {
    variable lower
    variable upper
    return [expr {$slew * 1e-9 / ($upper - $lower)}]
}

# One number as ngspice reads it.
proc ::gusset::char::num {value} {
    return [format %.6g $value]
}

# A PWL source for PIN from LEVEL0 (0/1) and EVENTS, each {start level ramp}
# with START and RAMP numbers (s) or ngspice expressions.
proc ::gusset::char::pwl {pin vdd level0 events} {
    set points [list 0 [num [expr {$level0 * $vdd}]]]
    set level $level0
    foreach event $events {
        lassign $event start to ramp
        set from [num [expr {$level * $vdd}]]
        set v [num [expr {$to * $vdd}]]
        lappend points "'$start'" $from "'$start+$ramp'" $v
        set level $to
    }
    return "v[string tolower $pin] [string tolower $pin] 0 pwl([join $points { }])"
}

# Deck text. CTX holds cell, ports, extracted, kit, corner (dict name process
# vdd temp). PARAMS is a dict of .param defaults, LINES the sources and loads,
# CONTROL the body of the .control block.
proc ::gusset::char::deck {ctx title params lines control {options ""}} {
    if {$options eq ""} {set options [set [namespace current]::options]}
    set corner [dict get $ctx corner]
    set kit [dict get $ctx kit]
    set models [file join $kit libs.tech ngspice models cornerMOSlv.lib]
    set vdd [dict get $corner vdd]
    set text "* [dict get $ctx cell] at [dict get $corner name]: $title\n"
    append text ".lib $models mos_[dict get $corner process]\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".include [file normalize [dict get $ctx extracted]]\n"
    if {[dict size $params]} {
        append text ".param [join [lmap {k v} $params {string cat $k = $v}] { }]\n"
    }
    set nodes [lmap port [dict get $ctx ports] {string tolower $port}]
    append text "xdut [join $nodes { }] [dict get $ctx cell]\n"
    append text "vvdd vdd 0 $vdd\nvvss vss 0 0\nvvnw vnw 0 $vdd\nvvsub vsub 0 0\n"
    append text [join $lines \n] \n
    append text ".option $options\n"
    # Load the PSP models here: the kit's .spiceinit builds its paths from
    # $PDK, and a run's HOME is its own folder.
    append text ".control\n"
    foreach osdi {psp103.osdi psp103_nqs.osdi} {
        append text "pre_osdi [file join $kit libs.tech ngspice osdi $osdi]\n"
    }
    append text "set num_threads=1\n"
    append text $control
    append text "quit\n.endc\n.end\n"
    return $text
}

# Energy that the supplies at VDD deliver between T0 and T1, and their mean
# current before the edge (B0..B1) and after it (W0..W1): measure lines for
# key K.
proc ::gusset::char::supply_measures {key t0 t1 b0 b1 w0 w1} {
    return [list \
        "meas tran ${key}_ed integ i(vvdd) from=$t0 to=$t1" \
        "meas tran ${key}_en integ i(vvnw) from=$t0 to=$t1" \
        "meas tran ${key}_bd avg i(vvdd) from=$b0 to=$b1" \
        "meas tran ${key}_bn avg i(vvnw) from=$b0 to=$b1" \
        "meas tran ${key}_ld avg i(vvdd) from=$w0 to=$w1" \
        "meas tran ${key}_ln avg i(vvnw) from=$w0 to=$w1"]
}

proc ::gusset::char::supply_keys {key} {
    return [list ${key}_ed ${key}_en ${key}_bd ${key}_bn ${key}_ld ${key}_ln]
}

# Energy (J) from the supplies less the static current, from the values of
# supply_measures: the state before the edge draws its current until the
# input's middle (BEFORE s into the window), the state after for the rest
# (AFTER s). A ratioed latch draws tens of microamps in one state and none in
# the other, so one current for the whole window would move energy between
# the rise and the fall.
proc ::gusset::char::supply_energy {values key vdd before after} {
    set charge [expr {-([dict get $values ${key}_ed] + [dict get $values ${key}_en])}]
    set first [expr {-([dict get $values ${key}_bd] + [dict get $values ${key}_bn])}]
    set second [expr {-([dict get $values ${key}_ld] + [dict get $values ${key}_ln])}]
    return [expr {$vdd * ($charge - $first * $before - $second * $after)}]
}
