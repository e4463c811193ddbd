# Activ spacing check tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set script tests/act_spacing.py
set fixtures build/test/act_spacing
set cells {gs_xor2_x1 gs_dfftspc_r_x1}
file delete -force $fixtures

# helpers

proc python {} {
    global env
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set; it must name a Python with the klayout module"
    }
    return $env(PYTHON_EXE)
}

# run a Python script: {exit status} {stdout and stderr}
proc run {args} {
    set status 0
    if {[catch {exec [python] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {
            error "cannot run [python] $args: $output"
        }
        set status $code
    }
    puts $output
    return [list $status $output]
}

proc check {args} {
    return [run $::script --rule 0.21 {*}$args]
}

# "ok" if the check ran with STATUS and its output holds TEXT, else the run
proc expect {result status text} {
    lassign $result got output
    if {$got == $status && [string first $text $output] >= 0} {
        return ok
    }
    return "exit $got: $output"
}

# fixtures

test act_spacing-1.1 {the fixtures are written} {
    lassign [run tests/cases/act_spacing/make_fixtures.py $fixtures] status
    set missing {}
    foreach name {gap_210 gap_205 gap_215 mixed single no_activ nested_210} {
        if {![file isfile $fixtures/$name.gds]} {lappend missing $name}
    }
    list $status $missing
} {0 {}}

test act_spacing-1.2 {two Activ boxes 0.21 um apart pass} {
    expect [check $fixtures/gap_210.gds] 0 "gap_210 min_activ_space_um=0.2100"
} ok

test act_spacing-1.3 {0.205 um apart fails as under the rule} {
    expect [check $fixtures/gap_205.gds] 1 "under the rule"
} ok

test act_spacing-1.4 {0.215 um apart fails as never at the rule} {
    expect [check $fixtures/gap_215.gds] 1 "above the rule"
} ok

test act_spacing-1.5 {a pair at the rule and a closer pair fails} {
    expect [check $fixtures/mixed.gds] 1 "smallest Activ spacing 0.2050 um"
} ok

test act_spacing-1.6 {one box only fails} {
    expect [check $fixtures/single.gds] 1 "no spacing to measure"
} ok

test act_spacing-1.7 {a GDS with no Activ fails} {
    expect [check $fixtures/no_activ.gds] 1 "no Activ"
} ok

test act_spacing-1.8 {a missing GDS fails naming it} {
    expect [check $fixtures/nonesuch.gds] 1 "$fixtures/nonesuch.gds: GDS file missing"
} ok

test act_spacing-1.9 {boxes in subcells are flattened} {
    expect [check $fixtures/nested_210.gds] 0 "nested_210 min_activ_space_um=0.2100"
} ok

test act_spacing-1.10 {one bad file among good ones fails} {
    expect [check $fixtures/gap_210.gds $fixtures/gap_215.gds] 1 "gap_215: smallest"
} ok

test act_spacing-1.11 {no --rule is a usage error} {
    lassign [run $script $fixtures/gap_210.gds] status
    expr {$status != 0}
} 1

# built cells

test act_spacing-2.1 {the built cells have their smallest Activ spacing at 0.21 um} {
    set missing [lmap cell $cells {
        if {[file isfile build/gds/$cell.gds]} continue
        set cell
    }]
    if {[llength $missing]} {
        return "build/gds/[join $missing {.gds, build/gds/}].gds missing; run make cells first"
    }
    set result [check {*}[lmap cell $cells {string cat build/gds/$cell.gds}]]
    set wrong {}
    foreach cell $cells {
        if {[string first "$cell min_activ_space_um=0.2100" [lindex $result 1]] < 0} {lappend wrong $cell}
    }
    if {[lindex $result 0] != 0 || [llength $wrong]} {
        return "exit [lindex $result 0], not at 0.21: $wrong"
    }
    return ok
} ok

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
