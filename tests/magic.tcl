# cell synthesis tests in Magic

package require tcltest 2.5
::tcltest::configure -verbose {pass skip error}

# Magic runs this from the repository root; it may not set info script.
set root [pwd]
if {[info script] ne ""} {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
cd $root
lappend auto_path [file join $root tcl]

set out build/test/synth
file delete -force $out

# load the package and the rules
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
if {[info exists env(GUSSET_KIT)] && $env(GUSSET_KIT) ne ""} {
    set kit $env(GUSSET_KIT)
}
set setup_error ""
if {[catch {
    package require gusset
    gusset rules load $kit
} message]} {
    set setup_error $message
    puts "magic.tcl: setup failed: $message"
}
::tcltest::testConstraint loaded [expr {$setup_error eq ""}]

# helpers

proc synth_error {args} {
    if {![catch {gusset synth {*}$args} message]} {
        return "no error"
    }
    return $message
}

proc contains {text args} {
    set missing {}
    foreach word $args {
        if {[string first $word $text] < 0} {lappend missing $word}
    }
    if {[llength $missing]} {
        return "missing [join $missing {, }] in: $text"
    }
    return ok
}

# width and height from the SIZE line of a LEF file
proc lef_size {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$path: no SIZE line"
    }
    return [list $width $height]
}

# package setup

::tcltest::test magic-0.1 {the package and the kit rules load} {
    set setup_error
} {}

# inverter

set inverter_error "not run"
if {[::tcltest::testConstraint loaded]} {
    puts "magic.tcl: synthesising gs_inv_test"
    if {[catch {
        gusset synth gs_inv_test tests/cases/synth/gs_inv_test.spice -template template/slice.tcl -out $out
    } message]} {
        set inverter_error $message
        puts "magic.tcl: synthesis failed: $message"
    } else {
        set inverter_error ""
    }
}

::tcltest::test magic-1.1 {gusset synth of the inverter runs} loaded {
    set inverter_error
} {}

::tcltest::test magic-1.2 {GDS, LEF and report are written} loaded {
    lmap path [list $out/gds/gs_inv_test.gds $out/lef/gs_inv_test.lef $out/reports/gs_inv_test.txt] {
        expr {[file isfile $path] && [file size $path] > 0 ? "ok" : "$path missing"}
    }
} {ok ok ok}

::tcltest::test magic-1.3 {LEF width is a whole number of 0.48 um sites} loaded {
    lassign [lef_size $out/lef/gs_inv_test.lef] width
    set sites [expr {$width / 0.48}]
    list [expr {$width > 0}] [expr {abs($sites - round($sites)) < 1e-6 ? "ok" : "$width um is $sites sites"}]
} {1 ok}

::tcltest::test magic-1.4 {LEF height is the 5.04 um pitch} loaded {
    format %.3f [lindex [lef_size $out/lef/gs_inv_test.lef] 1]
} 5.040

::tcltest::test magic-1.5 {the report names the cell and its two devices} loaded {
    set channel [open $out/reports/gs_inv_test.txt]
    set text [read $channel]
    close $channel
    contains $text "cell gs_inv_test:" "2 devices"
} ok

# netlists that do not fit

::tcltest::test magic-2.1 {an NMOS wider than the template's NMOS band aborts naming the width} loaded {
    contains [synth_error gs_wide_nmos tests/cases/synth/wide_nmos.spice -template template/slice.tcl -out $out] \
        NMOS 1.5
} ok

::tcltest::test magic-2.2 {no GDS is written for the wide NMOS} loaded {
    file exists $out/gds/gs_wide_nmos.gds
} 0

::tcltest::test magic-2.3 {a .subckt name other than the cell argument aborts naming both} loaded {
    contains [synth_error gs_other tests/cases/synth/gs_inv_test.spice -template template/slice.tcl -out $out] \
        gs_other gs_inv_test
} ok

# summary

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
::tcltest::cleanupTests
set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]
