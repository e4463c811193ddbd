# block behavioural tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work build/test/block
file delete -force $work
file mkdir $work

# helpers

# Compile and run a testbench; returns {exit-status output}.
proc simulate {name top files args} {
    set binary [file join $::work $name.vvp]
    exec iverilog -g2012 -s $top -o $binary {*}$args {*}$files 2>@1
    set status [catch {exec vvp -n $binary 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error $output
    }
    return [list $status $output]
}

# Copy the block into a folder of its own and apply a test patch to it.
proc patched_block {name patch} {
    set copy [file join $::work $name]
    file mkdir [file join $copy blocks]
    file copy -force blocks/prbs7_ser4.v [file join $copy blocks]
    exec patch -s -p1 -d $copy -i [file normalize $patch]
    return [file join $copy blocks prbs7_ser4.v]
}

set models [lsort [glob cells/*.v]]
set bench tests/block/prbs7_ser4_tb.v

test block-1.1 {the block passes its behavioural testbench} -body {
    lassign [simulate block prbs7_ser4_tb [list $bench blocks/prbs7_ser4.v {*}$models]] status output
    puts $output
    list $status [regexp -line {^PASS$} $output]
} -result {0 1}

test block-1.2 {ERR stuck high fails the testbench} -body {
    set block [patched_block err_stuck tests/faults/err_stuck.patch]
    lassign [simulate err_stuck prbs7_ser4_tb [list $bench $block {*}$models]] status output
    list $status [regexp -line {^PASS$} $output] [regexp {ERR is not low after LOAD} $output]
} -result {1 0 1}

test block-1.3 {a lock count one word short fails after a LOAD while running} -body {
    set block [patched_block lock_short tests/cases/block/lock_short.patch]
    lassign [simulate lock_short prbs7_ser4_tb [list $bench $block {*}$models]] status output
    list $status [regexp -line {^PASS$} $output]
} -result {1 0}

test block-1.4 {a wrong generator tap fails the sequence check} -body {
    set block [patched_block wrong_tap tests/cases/block/wrong_tap.patch]
    lassign [simulate wrong_tap prbs7_ser4_tb [list $bench $block {*}$models]] status output
    list $status [regexp -line {^PASS$} $output] [regexp {SER does not carry PRBS7} $output]
} -result {1 0 1}

test block-1.5 {a checker bit that never reaches ERR fails the per-place delays} -body {
    set block [patched_block lane_drop tests/cases/block/lane_drop.patch]
    lassign [simulate lane_drop prbs7_ser4_tb [list $bench $block {*}$models]] status output
    list $status [regexp -line {^PASS$} $output] [regexp {ERR does not follow every place} $output]
} -result {1 0 1}

test block-2.1 {a divider of latch pairs alone never enables} -body {
    lassign [simulate pair_divider divider_tb \
        [list tests/cases/block/divider_tb.v tests/cases/block/pair_divider.v {*}$models] \
        -DDIVIDER=pair_divider] status output
    regexp {ENB low in (\d+) of 32 cycles, unknown in (\d+)} $output -> low unknown
    list $status $low $unknown
} -result {0 0 0}

test block-3.1 {a missing cell model fails the build of the testbench} -body {
    catch {simulate missing prbs7_ser4_tb [list $bench blocks/prbs7_ser4.v cells/gs_xor2_x1.v]} message
    regexp {Unknown module type: gs_dfftspc_r_x1} $message
} -result 1

cleanupTests
