# slice plan reader tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require gusset

set cases tests/cases/slices
set two [::gusset::verilog_read $cases/two.v]

proc plan_error {name} {
    if {![catch {::gusset::slices_read $::cases/$name.slices $::two 2} message]} {
        return "no error"
    }
    return $message
}

test slices-1.1 {a good plan reads in column order} -body {
    ::gusset::slices_read $cases/good.slices $two 2
} -result {u1 u2}

test slices-1.2 {the block's plan puts every instance in one of seven slices} -body {
    set block [::gusset::verilog_read blocks/prbs7_ser4.v]
    set slices [::gusset::slices_read blocks/prbs7_ser4.slices $block 7]
    puts "instances per slice: [lmap slice $slices {llength $slice}]"
    list [llength $slices] [tcl::mathop::+ {*}[lmap slice $slices {llength $slice}]] \
        [llength [dict get $block instances]]
} -result {7 103 103}

test slices-2.1 {a slice index just past the count fails} -body {
    plan_error index_high
} -result {tests/cases/slices/index_high.slices:2: slice "2" is not one of 0 to 1}

test slices-2.2 {a negative slice index fails} -body {
    plan_error index_negative
} -result {tests/cases/slices/index_negative.slices:1: slice "-1" is not one of 0 to 1}

test slices-2.3 {an instance the netlist lacks fails} -body {
    plan_error unknown
} -result {tests/cases/slices/unknown.slices:2: u3 is no instance of two}

test slices-2.4 {an instance placed twice fails} -body {
    plan_error twice
} -result {tests/cases/slices/twice.slices:3: u1 is placed a second time (first at line 1)}

test slices-2.5 {an instance in no slice fails} -body {
    plan_error missing
} -result {tests/cases/slices/missing.slices: 1 instances are in no slice (u2)}

test slices-2.6 {a garbled line fails} -body {
    plan_error garbled
} -result {tests/cases/slices/garbled.slices:2: expected "slice N INSTANCE ...", found "slice 1"}

test slices-2.7 {an empty slice fails} -body {
    plan_error empty_slice
} -result {tests/cases/slices/empty_slice.slices: slice 1 holds no instance}

test slices-2.8 {a missing plan fails} -body {
    plan_error absent
} -result {gusset: slice plan tests/cases/slices/absent.slices is missing}

cleanupTests
