# clock distance and coupling tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require gusset
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
gusset rules load $kit

set m1 {28.735 -0.057}

# helpers

proc near {value want {tolerance 1e-6}} {
    if {abs($value - $want) <= $tolerance * max(abs($want), 1e-12)} {
        return ok
    }
    return "$value, not within [expr {$tolerance * 100}] % of $want"
}

proc fails {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return error
}

# clock distance

# Allowed coupling f/(1-f) C = 0.05/0.95 * 2 fF = 105.263 aF, so the
# distance is 1 * 28.735 / 105.263 - (-0.057) = 0.27298 + 0.057 = 0.32998,
# which snaps up to 0.330.
set allowed_af [expr {0.05 / 0.95 * 2.0 * 1000.0}]
set raw_distance [expr {1.0 * 28.735 / $allowed_af + 0.057}]

test clock-1.1 {hand calculation of the allowed coupling and raw distance} {
    list [format %.3f $allowed_af] [format %.5f $raw_distance]
} {105.263 0.32998}

test clock-1.2 {2 fF node, 1 um run, f 0.05: distance 0.330 um (snapped up)} {
    format %.3f [::gusset::clock_distance 2.0 1.0 $m1 0.05 0.18]
} 0.330

test clock-1.3 {0.1 um run: the rule spacing 0.18 um wins} {
    format %.3f [::gusset::clock_distance 2.0 0.1 $m1 0.05 0.18]
} 0.180

test clock-1.4 {a distance already on the grid is not raised} {
    # pick C so that L k / allowed is 0.443 and the raw distance 0.500
    set node_ff [expr {28.735 / 0.443 / (0.05 / 0.95) / 1000.0}]
    format %.3f [::gusset::clock_distance $node_ff 1.0 $m1 0.05 0.18]
} 0.500

test clock-1.5 {f_dist 0 aborts} {
    fails {::gusset::clock_distance 2.0 1.0 $m1 0.0 0.18}
} error

test clock-1.6 {f_dist 1 aborts} {
    fails {::gusset::clock_distance 2.0 1.0 $m1 1.0 0.18}
} error

test clock-1.7 {node capacitance 0 aborts} {
    fails {::gusset::clock_distance 0.0 1.0 $m1 0.05 0.18}
} error

test clock-1.8 {negative node capacitance aborts} {
    fails {::gusset::clock_distance -2.0 1.0 $m1 0.05 0.18}
} error

# disturbance

test clock-2.1 {at 0.330 um the disturbance is at most 0.05} {
    expr {[::gusset::clock_disturbance 2.0 1.0 $m1 0.330] <= 0.05}
} 1

test clock-2.2 {at 0.325 um the disturbance is above 0.05} {
    expr {[::gusset::clock_disturbance 2.0 1.0 $m1 0.325] > 0.05}
} 1

test clock-2.3 {disturbance at the raw distance is 0.05} {
    near [::gusset::clock_disturbance 2.0 1.0 $m1 $raw_distance] 0.05 1e-4
} ok

# device capacitance

# Oxide capacitance from the nominal NMOS parameters of the kit's PSP model
# card (toxo 2.2404e-9 m, epsroxo 3.9), copied into this test from
# libs.tech/ngspice/models/sg13g2_moslv_parm.lib.
set oxide [expr {3.9 * 8.8541878e-12 / 2.2404e-9 * 1e3}]

test clock-3.1 {hand oxide capacitance in fF/um2} {
    format %.3f $oxide
} 15.413

test clock-3.2 {device_capacitance oxide within 0.1 % of the hand value} {
    near [dict get [::gusset::device_capacitance $kit] oxide] $oxide 1e-3
} ok

# Junction values from the same card: cjorbot 0.00097636 F/m2 is
# 0.97636 fF/um2, and cjorsti 2.5279e-11 F/m and cjorgat 3e-11 F/m are
# 0.025279 and 0.03 fF/um (1 F/m = 1e9 fF/um).
test clock-3.3 {device_capacitance junction bottom in fF/um2} {
    near [dict get [::gusset::device_capacitance $kit] bottom] 0.97636 1e-3
} ok

test clock-3.4 {device_capacitance junction sidewall in fF/um} {
    near [dict get [::gusset::device_capacitance $kit] sidewall] 0.025279 1e-3
} ok

test clock-3.5 {device_capacitance gate edge in fF/um} {
    near [dict get [::gusset::device_capacitance $kit] gate_edge] 0.03 1e-3
} ok

test clock-3.6 {the kit path nokit aborts} {
    fails {::gusset::device_capacitance nokit}
} error

# coupling between drawn shapes

set node_rect  {m1 0 0 1 0.16 N wire}
set clock_rect {m1 0 0.46 1 0.62 CLK wire}
set facing [expr {28.735 / (0.3 - 0.057)}]

proc coupling {shapes} {
    lassign [::gusset::clock_coupling $shapes m1 N CLK $::m1] coupled run
    return [list [format %.2f $coupled] [format %.3f $run]]
}

test clock-4.1 {hand value for 1 um facing at 0.3 um} {
    format %.2f $facing
} 118.25

test clock-4.2 {node below the clock, 0.3 um apart, 1 um run} {
    coupling [list $node_rect $clock_rect]
} {118.25 1.000}

test clock-4.3 {the same rects listed in the other order} {
    coupling [list $clock_rect $node_rect]
} {118.25 1.000}

test clock-4.4 {a rect of another net between them shields the node} {
    coupling [list $node_rect {m1 0 0.25 1 0.35 OTHER wire} $clock_rect]
} {0.00 0.000}

test clock-4.5 {a clock rect half over the node in x gives half} {
    coupling [list $node_rect {m1 0.5 0.46 1.5 0.62 CLK wire}]
} [list [format %.2f [expr {$facing / 2}]] 0.500]

test clock-4.6 {a clock rect on m2 is ignored for m1} {
    coupling [list $node_rect {m2 0 0.46 1 0.62 CLK wire}]
} {0.00 0.000}

test clock-4.7 {side by side in x couples the same way as in y} {
    coupling [list {m1 0 0 0.16 1 N wire} {m1 0.46 0 0.62 1 CLK wire}]
} {118.25 1.000}

# union area

test clock-5.1 {two 1 um squares overlapping by half: 1.5 um2} {
    ::gusset::route::union_area {{0 0 1 1} {0.5 0 1.5 1}}
} 1.5

test clock-5.2 {a square inside another adds nothing} {
    ::gusset::route::union_area {{0 0 1 1} {0.25 0.25 0.75 0.75}}
} 1.0

# holding capacitance against the device model

proc listed {key} {
    set channel [open [file join $::root signoff pending]]
    set text [read $channel]
    close $channel
    return [regexp -line -- "^[string map {. \\.} $key]\\s" $text]
}

# gate capacitance of an off 0.7 um NMOS in ngspice at tt, from the charge
# of a 10 mV step on its gate with drain, source and bulk at 0 V
proc off_gate_ff {} {
    set folder [file join $::root build test clock_gate]
    file delete -force $folder
    file mkdir $folder
    set models [file join $::kit libs.tech ngspice models cornerMOSlv.lib]
    set osdi [file join $::kit libs.tech ngspice osdi psp103.osdi]
    set deck [join [list \
        "* off NMOS gate capacitance" \
        ".lib $models mos_tt" \
        "vg g 0 pwl(0 0 1n 0 1.01n 0.01)" \
        "xn 0 g 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1" \
        ".tran 1p 3n 0 1p" \
        ".meas tran charge integ i(vg) from=0.9n to=3n" \
        ".control" "pre_osdi $osdi" "set num_threads=1" "run" ".endc" ".end"] \n]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set output [exec ngspice -b [file join $folder deck.sp] 2>@1]
    if {![regexp -line {^charge\s*=\s*([-+0-9.eE]+)} $output -> charge] || ![string is double -strict $charge]} {
        error "no gate charge in the ngspice output: $output"
    }
    return [expr {-$charge / 0.01 * 1e15}]
}

test clock-6.1 {the gate term of the holding capacitance is within 10 % of ngspice for an off 0.7 um NMOS} {
    set oxide [dict get [::gusset::device_capacitance $kit] oxide]
    set term [expr {$oxide * 0.7 * 0.13}]
    set simulated [off_gate_ff]
    set error [expr {abs($term - $simulated) / $simulated}]
    set text [format "term %.3f fF, ngspice %.3f fF" $term $simulated]
    if {[listed miss:clock:off-gate]} {
        puts "listed miss miss:clock:off-gate: $text"
        expr {$error > 0.10 ? "still listed" : "mended: drop miss:clock:off-gate from signoff/pending"}
    } else {
        expr {$error <= 0.10 ? "" : $text}
    }
} [expr {[listed miss:clock:off-gate] ? "still listed" : ""}]

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
