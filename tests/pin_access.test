# checks/pin_access.tcl: OpenROAD's pin access on one cell

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work build/test/pin_access
file delete -force $work
file mkdir $work
set cases tests/cases/pin_access

# Run the check on one LEF; returns {exit-status pin_access-lines}.
proc pin_access {lef name} {
    set status [catch {
        exec env GUSSET_CELL_LEF=$lef GUSSET_OUT=[file join $::work $name] \
            openroad -exit -no_init -threads 1 checks/pin_access.tcl 2>@1
    } output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error $output
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^pin_access:}]
    return [list $status [join $lines \n]]
}

# the drawn cells, from the build that make test has just made
set cells {gs_dfftspc_r_x1 gs_nlatch_nand2_x1 gs_platch_nor2_x1 gs_mux2_x1 gs_xor2_x1}
foreach cell $cells {
    test pin_access-1.$cell "every signal pin of $cell has an access point" -body {
        lassign [pin_access build/lef/$cell.lef $cell] status lines
        puts $lines
        set counts [regexp -all -inline -line "^pin_access: $cell \\S+ (\\d+) access points\$" $lines]
        list $status [expr {[llength $counts] > 0}] [lsearch -all -inline -exact [lmap {- n} $counts {set n}] 0]
    } -result {0 1 {}}
}

test pin_access-2.1 {a pin under a Metal2 obstruction and boxed in on Metal1 fails, naming cell and pin} -body {
    lassign [pin_access $cases/covered.lef covered] status lines
    list $status [regexp {FAIL pa_covered: no access point on pin A$} $lines]
} -result {1 1}

test pin_access-2.2 {an opening over the pin that holds one via passes with one access point} -body {
    lassign [pin_access $cases/open.lef open] status lines
    list $status [regexp -line {^pin_access: pa_open A 1 access points$} $lines] [regexp {PASS pa_open} $lines]
} -result {0 1 1}

test pin_access-2.3 {the same opening 0.05 um shorter gives no access point and fails} -body {
    lassign [pin_access $cases/short.lef short] status lines
    list $status [regexp {FAIL pa_short: no access point on pin A$} $lines]
} -result {1 1}

test pin_access-2.4 {the XOR abstract drawn before access points were kept fails on pin B} -body {
    lassign [pin_access $cases/xor_boxed.lef xor_boxed] status lines
    list $status [regexp {FAIL gs_xor2_x1: no access point on pin B$} $lines]
} -result {1 1}

test pin_access-3.1 {a missing LEF fails} -body {
    lassign [pin_access $cases/nothing_here.lef missing] status lines
    list $status [regexp {FAIL \S*nothing_here.lef is missing} $lines]
} -result {1 1}

test pin_access-3.2 {a garbled LEF fails} -body {
    lassign [pin_access $cases/garbled.lef garbled] status lines
    list $status [regexp {FAIL \S*garbled.lef: OpenROAD cannot read it} $lines]
} -result {1 1}

test pin_access-3.3 {a LEF with two macros fails} -body {
    lassign [pin_access $cases/two_macros.lef two_macros] status lines
    list $status [regexp {FAIL \S*two_macros.lef: defines 2 macros, not one} $lines]
} -result {1 1}

test pin_access-3.4 {a LEF that OpenROAD warns about fails} -body {
    lassign [pin_access $cases/obsolete.lef obsolete] status lines
    list $status [regexp {FAIL \S*obsolete.lef: OpenROAD warns while reading it: .*NOWIREEXTENSIONATPIN} $lines]
} -result {1 1}

test pin_access-3.5 {no cell LEF given fails} -body {
    set status [catch {
        exec env GUSSET_CELL_LEF= GUSSET_OUT=[file join $work none] \
            openroad -exit -no_init -threads 1 checks/pin_access.tcl 2>@1
    } output]
    list $status [regexp {FAIL GUSSET_CELL_LEF is not set} $output]
} -result {1 1}

cleanupTests
