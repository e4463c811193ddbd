# divider testbench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/divider.tcl
set cases tests/cases/divider

# A healthy run: a, b and the enables from edge 1, judged from edge 3.
proc healthy {} {
    dict create \
        dva {1 1 0 0 1 1 0 0 1 1} \
        dvb {0 1 1 0 0 1 1 0 0 1} \
        en0 {1 1 0 1 1 1 0 1 1 1} \
        en1 {1 1 0 1 1 1 0 1 1 1}
}

test divider-1.1 {a level just inside the low band is 0, just past it unknown} {
    list [level 0.12 1.2 0.10] [level 0.1201 1.2 0.10] [level 1.08 1.2 0.10] [level 1.0799 1.2 0.10]
} {0 X 1 X}

test divider-1.2 {a healthy run passes} {
    judge [healthy] 3 {en0 en1}
} {}

test divider-1.3 {an enable low in two edges of four fails} {
    set levels [healthy]
    dict set levels en0 {1 1 0 0 1 1 0 0 1 1}
    dict set levels en1 {1 1 0 0 1 1 0 0 1 1}
    judge $levels 3 {en0 en1}
} {{en0 is low in 2 of edges 3 to 6} {en0 is low in 2 of edges 7 to 10}}

test divider-1.4 {an enable never low fails} {
    set levels [healthy]
    dict set levels en0 {1 1 1 1 1 1 1 1 1 1}
    dict set levels en1 {1 1 1 1 1 1 1 1 1 1}
    judge $levels 3 {en0 en1}
} {{en0 is low in 0 of edges 3 to 6} {en0 is low in 0 of edges 7 to 10}}

test divider-1.5 {slice enables that differ fail, in either order} {
    set levels [healthy]
    dict set levels en1 {1 1 1 0 1 1 1 0 1 1}
    set first [judge $levels 3 {en0 en1}]
    set second [judge $levels 3 {en1 en0}]
    list $first $second
} {{{en1 differs from en0}} {{en0 differs from en1}}}

test divider-1.6 {an unknown level after LOAD fails, one before the judged edges does not} {
    set levels [healthy]
    dict set levels enb {X 1 1 X 1 1 1 1 1 1}
    list [judge $levels 3 {en0 en1}] [judge [dict set levels enb {X 1 1 1 1 1 1 1 1 1}] 3 {en0 en1}]
} {{{enb is between the rail bands at edge 4}} {}}

test divider-1.7 {a count that is no Johnson count fails} {
    set levels [healthy]
    dict set levels dvb {0 1 1 1 0 1 1 0 0 1}
    judge $levels 3 {en0 en1}
} {{a and b are no Johnson count at edge 4}}

test divider-1.8 {a missing net fails} {
    set levels [healthy]
    dict unset levels dvb
    judge $levels 3 {en0 en1}
} {{no samples of dvb}}

test divider-2.1 {measures are read by name} {
    ngspice_measures $cases/good.out 1
} {dva_1 1.190000e+00 dvb_1 1.000000e-03}

test divider-2.2 {a measure that is no number fails where strict, and is left out otherwise} -body {
    list [catch {ngspice_measures $cases/garbled.out 1} message] $message \
        [ngspice_measures $cases/garbled.out]
} -result {1 {tests/cases/divider/garbled.out: measure enb_1 reads "not"} {dva_1 1.190000e+00}}

test divider-2.3 {a log without measurements fails} -body {
    ngspice_measures $cases/no_measures.out 1
} -returnCodes error -result {tests/cases/divider/no_measures.out holds no measurements}

test divider-2.4 {an aborted run fails} -body {
    ngspice_measures $cases/aborted.out 1
} -returnCodes error -result {ngspice reported "Timestep too small" in tests/cases/divider/aborted.out}

test divider-2.5 {a missing log fails} -body {
    ngspice_measures $cases/absent.out 1
} -returnCodes error -result {tests/cases/divider/absent.out is missing}

test divider-3.1 {the rising edges fall at whole periods and the samples 5 % before them} {
    lmap time [sample_times 1e-9 3] {format %.3g $time}
} {9.5e-10 1.95e-09 2.95e-09}

test divider-3.2 {the part is the divider and every mux that its nets reach} {
    lappend auto_path [file join $root tcl]
    package require gusset
    gusset rules load [file join $env(PDK_ROOT) ihp-sg13g2]
    set module [::gusset::verilog_read blocks/prbs7_ser4.v]
    set cells [cell_pins $root $module]
    lassign [part_of $module $cells $part_patterns] part loads driven
    list [llength $part] [lsort -unique [lmap instance $loads {dict get $instance cell}]] \
        [lsort $driven]
} {15 gs_mux2_x1 {dva dvb dvnb dvpa dvpe en0 en1 en2 en3 en4 en5 en6 enb enr load_r}}

test divider-4.1 {the n-latch driving every select pin itself fails at tt} -body {
    set copy build/test/divider/enable_direct
    file delete -force $copy
    file mkdir $copy/blocks
    file copy blocks/prbs7_ser4.v $copy/blocks
    exec patch -s -p1 -d $copy -i [file normalize $cases/enable_direct.patch]
    set status [catch {exec tclsh bench/divider.tcl tt $copy/blocks/prbs7_ser4.v 2>@1} output]
    puts $output
    list $status [regexp {FAIL enb is between the rail bands} $output] [regexp {PASS} $output]
} -result {1 1 0}

cleanupTests
