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

# cases from the design review

# violations in the kit's KLayout deck for one GDS
proc kit_drc {gds cell} {
    set run [file normalize build/test/drc/$cell]
    file delete -force $run
    file mkdir $run
    set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    exec $::env(PYTHON_EXE) $deck --path=[file normalize $gds] --topcell=$cell --run_dir=$run --no_density >& $run/drc.txt
    set reports [glob -nocomplain -directory $run *.lyrdb]
    if {[llength $reports] != 1} {
        error "no single DRC report in $run"
    }
    set channel [open [lindex $reports 0]]
    set text [read $channel]
    close $channel
    return [regexp -all {<item>} $text]
}

# true when signoff/pending lists the key
proc listed {key} {
    set channel [open signoff/pending]
    set text [read $channel]
    close $channel
    return [regexp -line -- "^[string map {. \\.} $key]\\s" $text]
}

# A case listed as a miss must still fail, so that its row leaves
# signoff/pending once it is mended.
proc still_missing {key reason message} {
    if {![listed $key]} {
        return "not listed: $message"
    }
    if {[string first $reason $message] < 0} {
        return "fails for another reason than \"$reason\": $message"
    }
    puts "listed miss $key: $message"
    return listed
}

::tcltest::test magic-3.1 {a column with different NMOS and PMOS gates builds clean in the kit's DRC} loaded {
    gusset synth gs_cross2 tests/cases/synth/gs_cross2.spice -template template/slice.tcl -out $out
    kit_drc $out/gds/gs_cross2.gds gs_cross2
} 0

::tcltest::test magic-3.2 {two gate contacts without room between the rows abort naming the room} loaded {
    contains [synth_error gs_ov1 tests/cases/synth/gs_ov1.spice -template template/slice.tcl -out $out] \
        "different nets" "0.480 um"
} ok

::tcltest::test magic-3.3 {a device narrower than its contacts aborts naming file, line and width} loaded {
    contains [synth_error gs_k025 tests/cases/synth/gs_k025.spice -template template/slice.tcl -out $out] \
        gs_k025.spice:4 w=0.25
} ok

::tcltest::test magic-3.4 {an NMOS-like latch with a dynamic output port builds} loaded {
    set message [synth_error gs_nl tests/cases/synth/gs_nl.spice -template template/slice.tcl -out $out]
    expr {$message eq "no error" ? "builds" : [still_missing miss:synth:dynamic-port {drives no gate} $message]}
} [expr {[listed miss:synth:dynamic-port] ? "listed" : "builds"}]

::tcltest::test magic-3.5 {a 1.1 um NMOS beside a 0.5 um PMOS builds} loaded {
    set message [synth_error gs_wide tests/cases/synth/gs_wide.spice -template template/slice.tcl -out $out]
    expr {$message eq "no error" ? "builds" : [still_missing miss:template:nwell-share {exceeds the template} $message]}
} [expr {[listed miss:template:nwell-share] ? "listed" : "builds"}]

::tcltest::test magic-3.6 {a two-finger NMOS builds} loaded {
    set message [synth_error gs_nf tests/cases/synth/gs_nf.spice -template template/slice.tcl -out $out]
    expr {$message eq "no error" ? "builds" : [still_missing miss:synth:fingers {fingers} $message]}
} [expr {[listed miss:synth:fingers] ? "listed" : "builds"}]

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
