# unit test runner

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here {*}$argv

# Keep the totals of each run, because runAllTests clears them on its way out.
set totals {}
proc ::tcltest::cleanupTestsHook {} {
    set ::totals [array get ::tcltest::numTests]
}

# run each file on its own, so that a file that dies is known by name
set passed 0
set failed 0
set skipped 0
set broken {}
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    puts "==== $name"
    configure -file $name
    set totals {}
    set trouble [runAllTests]
    set counts [dict merge {Total 0 Passed 0 Skipped 0 Failed 0} $totals]
    incr passed [dict get $counts Passed]
    incr skipped [dict get $counts Skipped]
    incr failed [dict get $counts Failed]

    # A file that exits in error without a failed test, or that runs no
    # test at all, could not be sourced; it counts as one failure.
    if {($trouble && [dict get $counts Failed] == 0) || [dict get $counts Total] == 0} {
        incr failed
        lappend broken $name
    }
}

if {[llength $broken]} {
    puts "test files that did not run to the end: [join $broken {, }]"
}
set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]
