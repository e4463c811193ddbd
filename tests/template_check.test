# template check tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set script checks/template_check.py
set cases tests/cases/template
set fixtures build/test/template/check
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

proc check {template args} {
    set cells $::fixtures
    if {[string match build/gds/* [lindex $args 0]]} {set cells cells}
    return [run $::script --template $template --cells $cells {*}$args]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# write a copy of the recorded template with one line changed or left out
proc variant {name pattern replacement} {
    set text [slurp template/slice.tcl]
    set changed [regsub -line $pattern $text $replacement]
    if {$changed eq $text} {
        error "template variant $name: no line matches $pattern"
    }
    set path $::fixtures/$name.tcl
    spit $path $changed
    return $path
}

# "ok" if the run ended with STATUS and its output holds every TEXT
proc expect {result status args} {
    lassign $result got output
    set missing {}
    foreach text $args {
        if {[string first $text $output] < 0} {lappend missing $text}
    }
    if {$got == $status && ![llength $missing]} {
        return ok
    }
    return "exit $got, missing [join $missing {; }]: $output"
}

# the lines of one cell in the batch run
proc lines_of {cell} {
    set found {}
    foreach line [split $::batch \n] {
        if {[string match "$cell: *" $line]} {lappend found $line}
    }
    return $found
}

# "ok" if CELL failed in the batch run with the finding TEXT
proc finding {cell text} {
    set lines [lines_of $cell]
    set verdict [lsearch -inline -glob $lines "$cell: FAIL*"]
    if {$verdict ne "" && [lsearch -exact $lines "$cell: $text"] >= 0} {
        return ok
    }
    return "no \"$text\" with a FAIL verdict in: [join $lines { | }]"
}

# "ok" if CELL passed in the batch run and its verdict holds TEXT
proc passed {cell text} {
    set lines [lines_of $cell]
    if {[llength $lines] == 1 && [string match "$cell: PASS*$text*" [lindex $lines 0]]} {
        return ok
    }
    return "not a clean PASS with \"$text\": [join $lines { | }]"
}

# fixtures

test template_check-1.1 {the fixtures are written from the built cells} {
    lassign [run $cases/make_fixtures.py build/gds $fixtures] status
    set missing {}
    foreach name {xor_ok dff_ok vss_top clock_top band_touch xor_bare garbled two_tops} {
        if {![file isfile $fixtures/$name.gds]} {lappend missing $name}
    }
    list $status $missing
} {0 {}}

test template_check-1.2 {the fixture script fails naming a missing built cell} {
    expect [run $cases/make_fixtures.py build/nonesuch $fixtures/unused] 1 \
        "build/nonesuch/gs_xor2_x1.gds, build/nonesuch/gs_dfftspc_r_x1.gds missing"
} ok

# check every edited cell in one run, read by the tests below
set edited [lmap path [lsort [glob -nocomplain $fixtures/*.gds]] {
    if {[file tail $path] in {garbled.gds two_tops.gds}} continue
    set path
}]
set batch ""
if {[llength $edited]} {
    lassign [check template/slice.tcl {*}$edited] batch_status batch
}

# built cells

foreach {number cell clock} {1 gs_xor2_x1 "no clock track" 2 gs_dfftspc_r_x1 "clock track"} {
    test template_check-2.$number "the built $cell passes, $clock" {
        set path build/gds/$cell.gds
        if {![file isfile $path]} {
            return "$path missing; run make first"
        }
        expect [check template/slice.tcl $path] 0 "$cell: PASS" ", $clock"
    } ok
}

test template_check-2.3 {a flattened copy of gs_xor2_x1 passes} {
    passed xor_ok "no clock track"
} ok

test template_check-2.4 {a flattened gs_dfftspc_r_x1 passes with a clock track, its inner node labels left alone} {
    passed dff_ok ", clock track, inner labels QB X Y"
} ok

# width and height

test template_check-3.1 {a boundary 0.005 um right of x 0 fails} {
    finding boundary_left "prBoundary left edge at 0.005 um, template 0.000 um"
} ok

test template_check-3.2 {a boundary 0.005 um above y 0 fails} {
    finding boundary_bottom "prBoundary bottom edge at 0.005 um, template 0.000 um"
} ok

test template_check-3.3 {a height 0.005 um over the pitch fails} {
    finding boundary_tall "prBoundary height 5.045 um, template pitch 5.040 um"
} ok

test template_check-3.4 {a height 0.005 um under the pitch fails} {
    finding boundary_short "prBoundary height 5.035 um, template pitch 5.040 um"
} ok

test template_check-3.5 {a width 0.005 um over nine sites fails} {
    finding boundary_wide "prBoundary width 4.325 um, template a whole number of 0.480 um sites (nearest 4.320 um)"
} ok

test template_check-3.6 {a width 0.005 um under nine sites fails} {
    finding boundary_narrow "prBoundary width 4.315 um, template a whole number of 0.480 um sites (nearest 4.320 um)"
} ok

test template_check-3.7 {a cell without prBoundary fails} {
    finding boundary_none "prBoundary (189/4) missing, template a box from 0,0"
} ok

test template_check-3.8 {a second prBoundary box fails} {
    finding boundary_two "prBoundary is 2 shapes and not one box, template a box from 0,0"
} ok

# rails

test template_check-4.1 {VSS rail top edge 0.005 um high fails} {
    finding vss_top "Metal1 VSS rail top edge at 0.155 um, template 0.150 um"
} ok

test template_check-4.2 {VSS rail bottom edge 0.005 um high fails} {
    finding vss_bottom "Metal1 VSS rail bottom edge at -0.145 um, template -0.150 um"
} ok

test template_check-4.3 {VSS rail 0.005 um past x 0 fails} {
    finding vss_left "Metal1 VSS rail left end at -0.005 um, template 0.000 um"
} ok

test template_check-4.4 {VSS rail 0.005 um short of the width fails} {
    finding vss_right "Metal1 VSS rail right end at 4.315 um, template 4.320 um"
} ok

test template_check-4.5 {a narrow stretch of the VSS rail at its left end is the edge reported} {
    finding vss_notch_left "Metal1 VSS rail top edge at 0.145 um, template 0.150 um (x 0.000 to 0.300 um)"
} ok

test template_check-4.6 {a narrow stretch of the VSS rail at its right end is the edge reported} {
    finding vss_notch_right "Metal1 VSS rail top edge at 0.145 um, template 0.150 um (x 4.020 to 4.320 um)"
} ok

test template_check-4.7 {VDD rail bottom edge 0.005 um low fails} {
    finding vdd_bottom "Metal1 VDD rail bottom edge at 4.885 um, template 4.890 um"
} ok

test template_check-4.8 {VDD rail top edge 0.005 um low fails} {
    finding vdd_top "Metal1 VDD rail top edge at 5.185 um, template 5.190 um"
} ok

test template_check-4.9 {a narrow stretch of the VDD rail at its left end is the edge reported} {
    finding vdd_notch_left "Metal1 VDD rail bottom edge at 4.895 um, template 4.890 um (x 0.000 to 0.300 um)"
} ok

test template_check-4.10 {a narrow stretch of the VDD rail at its right end is the edge reported} {
    finding vdd_notch_right "Metal1 VDD rail bottom edge at 4.895 um, template 4.890 um (x 4.020 to 4.320 um)"
} ok

# pins

test template_check-5.1 {a pin label 0.005 um right of the grid fails} {
    finding pin_x_right "Metal1 pin A label x at 2.885 um, template 2.880 um (pin grid 0.480 um)"
} ok

test template_check-5.2 {a pin label 0.005 um left of the grid fails} {
    finding pin_x_left "Metal1 pin A label x at 2.875 um, template 2.880 um (pin grid 0.480 um)"
} ok

test template_check-5.3 {a pin label 0.005 um above its track fails} {
    finding pin_y_up "Metal1 pin A label y at 2.105 um, template 2.100 um (nearest pin track)"
} ok

test template_check-5.4 {a pin label 0.005 um below its track fails} {
    finding pin_y_down "Metal1 pin A label y at 2.095 um, template 2.100 um (nearest pin track)"
} ok

test template_check-5.5 {a pad 0.005 um short on the right fails} {
    finding pad_right "Metal1 pin Y pad right edge at 3.980 um, template 3.985 um"
} ok

test template_check-5.6 {a pad 0.005 um short on top fails} {
    finding pad_top "Metal1 pin Y pad top edge at 3.460 um, template 3.465 um"
} ok

test template_check-5.7 {a pin label with no Metal1 under it fails} {
    finding pin_bare "Metal1 pin A has no Metal1 under its label at (0.480, 2.940) um, template a 0.290 x 0.210 um pad"
} ok

test template_check-5.13 {a label on a pin shape that is no port fails} {
    finding label_not_port "Metal1 label C lies on a pin shape but C is no port of the cell"
} ok

test template_check-5.14 {a port label without its pin shape fails, never passes as an inner node} {
    finding port_no_pin_shape "port A has no Metal1 label on a pin shape (8/2)"
} ok

test template_check-5.15 {a VSUB label without its Metal2 pin shape fails} {
    finding vsub_no_pin_shape "port VSUB has no Metal2 label on a pin shape (10/2)"
} ok

test template_check-5.16 {a VNW pin shape 0.005 um short of the width fails} {
    finding vnw_pin_short "Metal2 pin VNW pin shape right edge at 4.315 um, template 4.320 um"
} ok

test template_check-5.17 {a cell whose netlist is missing fails naming it} {
    expect [run $::script --template template/slice.tcl --cells build/nonesuch $fixtures/xor_ok.gds] 1 \
        "build/nonesuch/xor_ok.spice: netlist missing"
} ok

test template_check-5.9 {a pin shape 0.005 um right of its label fails} {
    finding pin_shape_right "Metal1 pin A pin shape left edge at 2.740 um, template 2.735 um"
} ok

test template_check-5.10 {a pin shape 0.005 um below its label fails} {
    finding pin_shape_down "Metal1 pin A pin shape top edge at 2.200 um, template 2.205 um"
} ok

test template_check-5.11 {a pin shape without a label fails} {
    finding pin_unlabelled "Metal1 pin shape at x 2.735 to 3.025 um, y 1.995 to 2.205 um has no label"
} ok

test template_check-5.12 {a cell without pin shapes fails at its rails} {
    finding no_pin_shapes "port VDD has no Metal1 label on a pin shape (8/2)"
} ok

test template_check-5.8 {a cell without a VDD label fails} {
    finding no_vdd_label "port VDD has no Metal1 label on a pin shape (8/2)"
} ok

# NWell

test template_check-6.1 {NWell edge 0.005 um high fails} {
    finding nwell_up "NWell bottom edge at 2.380 um, template 2.375 um"
} ok

test template_check-6.2 {NWell edge 0.005 um low fails} {
    finding nwell_down "NWell bottom edge at 2.370 um, template 2.375 um"
} ok

test template_check-6.3 {NWell edge low on the left half only fails} {
    finding nwell_low_left "NWell bottom edge at 2.370 um, template 2.375 um (x 0.000 to 2.000 um)"
} ok

test template_check-6.4 {NWell edge low on the right half only fails} {
    finding nwell_low_right "NWell bottom edge at 2.370 um, template 2.375 um (x 2.000 to 4.320 um)"
} ok

test template_check-6.9 {NWell edge low on the left and high on the right reports both} {
    list [finding nwell_low_high "NWell bottom edge at 2.370 um, template 2.375 um (x 0.000 to 1.000 um)"] \
        [finding nwell_low_high "NWell bottom edge at 2.380 um, template 2.375 um (x 3.000 to 4.320 um)"]
} {ok ok}

test template_check-6.10 {NWell edge high on the left and low on the right reports both} {
    list [finding nwell_high_low "NWell bottom edge at 2.380 um, template 2.375 um (x 0.000 to 1.000 um)"] \
        [finding nwell_high_low "NWell bottom edge at 2.370 um, template 2.375 um (x 3.000 to 4.320 um)"]
} {ok ok}

test template_check-6.5 {NWell 0.005 um short of the top edge fails} {
    finding nwell_top "NWell top edge at 5.035 um, template 5.040 um"
} ok

test template_check-6.6 {NWell 0.005 um past the top edge fails} {
    finding nwell_above "NWell top edge at 5.045 um, template 5.040 um"
} ok

test template_check-6.7 {NWell 0.005 um short of the width fails} {
    finding nwell_short "NWell missing from x 4.315 to 4.320 um, template x 0.000 to 4.320 um"
} ok

test template_check-6.8 {an NWell island in the NMOS region fails} {
    finding nwell_stray "NWell shape apart from the well at x 1.000 to 1.500 um, y 1.200 to 1.600 um, lowest edge at 1.200 um, template 2.375 um"
} ok

# pSD

test template_check-7.1 {pSD over the ptap1 strip 0.005 um high fails} {
    finding psd_low_up "pSD over the ptap1 strip top edge at 0.620 um, template 0.615 um"
} ok

test template_check-7.2 {pSD over the ptap1 strip 0.005 um low fails} {
    finding psd_low_down "pSD over the ptap1 strip top edge at 0.610 um, template 0.615 um"
} ok

test template_check-7.3 {pSD over the ptap1 strip low at the left only fails} {
    finding psd_low_dip_left "pSD over the ptap1 strip top edge at 0.610 um, template 0.615 um (x 0.000 to 1.000 um)"
} ok

test template_check-7.4 {pSD over the ptap1 strip low at the right only fails} {
    finding psd_low_dip_right "pSD over the ptap1 strip top edge at 0.610 um, template 0.615 um (x 3.320 to 4.320 um)"
} ok

test template_check-7.5 {pSD over the PMOS devices 0.005 um high fails} {
    finding psd_high_up "pSD over the PMOS devices top edge at 4.430 um, template 4.425 um (shape from x 0.300 to 4.020 um)"
} ok

test template_check-7.6 {pSD over the PMOS devices 0.005 um low fails} {
    finding psd_high_down "pSD over the PMOS devices top edge at 4.420 um, template 4.425 um (shape from x 0.300 to 4.020 um)"
} ok

test template_check-7.7 {pSD over the PMOS devices high at the left only fails} {
    finding psd_high_left "pSD over the PMOS devices top edge at 4.430 um, template 4.425 um (shape from x 0.300 to 4.020 um)"
} ok

test template_check-7.8 {pSD over the PMOS devices high at the right only fails} {
    finding psd_high_right "pSD over the PMOS devices top edge at 4.430 um, template 4.425 um (shape from x 0.300 to 4.020 um)"
} ok

test template_check-7.9 {pSD in the NMOS region fails} {
    finding psd_nmos "pSD below the NWell edge apart from the ptap1 strip at x 1.000 to 1.500 um, y 1.200 to 1.600 um, template none between y 0.615 and 2.375 um"
} ok

# guard strips and tracks

test template_check-8.1 {ptap1 strip 0.005 um low at its bottom fails} {
    finding ptap_bottom "Activ ptap1 strip bottom edge at 0.280 um, template 0.285 um"
} ok

test template_check-8.2 {ptap1 strip 0.005 um low at its top fails} {
    finding ptap_top "Activ ptap1 strip top edge at 0.580 um, template 0.585 um"
} ok

test template_check-8.3 {ptap1 strip 0.005 um short of the width fails} {
    finding ptap_end "Activ ptap1 strip right end at 4.315 um, template 4.320 um"
} ok

test template_check-8.4 {ntap1 strip 0.005 um high at its bottom fails} {
    finding ntap_bottom "Activ ntap1 strip bottom edge at 4.460 um, template 4.455 um"
} ok

test template_check-8.5 {ntap1 strip 0.005 um high at its top fails} {
    finding ntap_top "Activ ntap1 strip top edge at 4.760 um, template 4.755 um"
} ok

test template_check-8.6 {ntap1 strip 0.005 um past x 0 fails} {
    finding ntap_end "Activ ntap1 strip left end at -0.005 um, template 0.000 um"
} ok

test template_check-8.7 {VSUB track 0.005 um off its centre fails on both edges} {
    list [finding vsub_up "Metal2 VSUB guard track bottom edge at 0.340 um, template 0.335 um"] \
        [finding vsub_up "Metal2 VSUB guard track top edge at 0.540 um, template 0.535 um"]
} {ok ok}

test template_check-8.8 {VSUB track 0.005 um short of the width fails} {
    finding vsub_end "Metal2 VSUB guard track right end at 4.315 um, template 4.320 um"
} ok

test template_check-8.9 {VNW track 0.005 um low at its bottom fails} {
    finding vnw_bottom "Metal2 VNW guard track bottom edge at 4.500 um, template 4.505 um"
} ok

test template_check-8.10 {VNW track 0.005 um low at its top fails} {
    finding vnw_top "Metal2 VNW guard track top edge at 4.700 um, template 4.705 um"
} ok

# clock track

test template_check-9.1 {clock track starting 0.005 um late fails} {
    finding clock_left_in "Metal2 clock track left end at 0.110 um, template 0.105 um"
} ok

test template_check-9.2 {clock track starting 0.005 um early fails} {
    finding clock_left_out "Metal2 clock track left end at 0.100 um, template 0.105 um"
} ok

test template_check-9.3 {clock track ending 0.005 um late fails} {
    finding clock_right "Metal2 clock track right end at 6.140 um, template 6.135 um"
} ok

test template_check-9.4 {clock track bottom edge 0.005 um high fails} {
    finding clock_bottom "Metal2 clock track bottom edge at 0.750 um, template 0.745 um"
} ok

test template_check-9.5 {clock track top edge 0.005 um high fails under the clock wires} {
    finding clock_top "Metal2 clock track top edge at 0.950 um, template 0.945 um"
} ok

test template_check-9.6 {a narrow stretch of the clock track at its left end is the edge reported} {
    finding clock_notch_left "Metal2 clock track top edge at 0.940 um, template 0.945 um (x 0.105 to 1.000 um)"
} ok

test template_check-9.7 {a narrow stretch of the clock track at its right end is the edge reported} {
    finding clock_notch_right "Metal2 clock track top edge at 0.940 um, template 0.945 um (x 5.500 to 6.135 um)"
} ok

test template_check-9.8 {a clock track in two pieces fails} {
    finding clock_broken "Metal2 clock track broken from x 3.000 to 3.200 um, template one piece"
} ok

test template_check-9.9 {a short Metal2 piece in the band of a cell without a clock is a clock track that fails} {
    list [finding band_piece "Metal2 clock track left end at 1.000 um, template 0.105 um"] \
        [string match "*clock track)" [lindex [lines_of band_piece] end]]
} {ok 1}

test template_check-9.10 {Metal2 touching the free clock band fails} {
    finding band_touch "Metal2 touches the free clock band from x 1.000 to 1.200 um at y 0.945 um, template no Metal2 from y 0.745 to 0.945 um"
} ok

test template_check-9.11 {Metal2 reaching 0.005 um into the free clock band fails} {
    finding band_step_in "Metal2 in the clock band apart from the track at x 1.000 to 1.200 um, y 0.940 to 0.945 um, template one track at y 0.845 um"
} ok

# layers left out

test template_check-10.1 {a cell without NWell, pSD, Activ and Metal2 fails on each} {
    set wanted {
        "NWell missing, nothing at y 3.707 um (template x 0.000 to 4.320 um)"
        "pSD over the ptap1 strip missing, nothing at y 0.435 um (template x 0.000 to 4.320 um)"
        "pSD over the PMOS devices missing, nothing above the NWell edge (template top edge 4.425 um)"
        "Activ ptap1 strip missing, nothing at y 0.435 um (template x 0.000 to 4.320 um)"
        "Activ ntap1 strip missing, nothing at y 4.605 um (template x 0.000 to 4.320 um)"
        "Metal2 VSUB guard track missing, nothing at y 0.435 um (template x 0.000 to 4.320 um)"
        "Metal2 VNW guard track missing, nothing at y 4.605 um (template x 0.000 to 4.320 um)"
    }
    lmap text $wanted {finding xor_bare $text}
} {ok ok ok ok ok ok ok}

# GDS files and exit status

test template_check-11.1 {a cell that passes alone exits 0} {
    expect [check template/slice.tcl $fixtures/xor_ok.gds] 0 "xor_ok: PASS" "1 cell checked, all match the template"
} ok

test template_check-11.2 {one failing cell among passing ones exits 1} {
    expect [check template/slice.tcl $fixtures/xor_ok.gds $fixtures/vss_top.gds $fixtures/dff_ok.gds] 1 \
        "xor_ok: PASS" "vss_top: FAIL" "dff_ok: PASS" "1 of 3 cells failed"
} ok

test template_check-11.3 {a missing GDS fails naming it} {
    expect [check template/slice.tcl $fixtures/xor_ok.gds $fixtures/nonesuch.gds] 1 \
        "xor_ok: PASS" "$fixtures/nonesuch.gds: GDS file missing" "1 of 2 cells failed"
} ok

test template_check-11.4 {a file that is not GDS fails naming it} {
    expect [check template/slice.tcl $fixtures/garbled.gds] 1 "$fixtures/garbled.gds: cannot read GDS"
} ok

test template_check-11.5 {a GDS with two top cells fails naming it} {
    expect [check template/slice.tcl $fixtures/two_tops.gds] 1 "$fixtures/two_tops.gds: 2 top cells"
} ok

test template_check-11.6 {no --template is a usage error} {
    lassign [run $script $fixtures/xor_ok.gds] status
    expr {$status != 0}
} 1

# template files

test template_check-12.1 {a missing template fails naming it} {
    expect [check $cases/nonesuch.tcl $fixtures/xor_ok.gds] 1 "$cases/nonesuch.tcl: template file missing"
} ok

test template_check-12.2 {an unclosed pin track list fails naming file, line and value} {
    expect [check $cases/garbled.tcl $fixtures/xor_ok.gds] 1 \
        "$cases/garbled.tcl:4: pin_tracks value \"\{0.420 0.840 1.260\" is not a closed list"
} ok

test template_check-12.3 {a template without clock_inset fails naming the key} {
    set path [variant no_clock_inset {^set slice\(clock_inset\) .*\n} {}]
    expect [check $path $fixtures/xor_ok.gds] 1 "$path: no value for clock_inset"
} ok

test template_check-12.4 {a template without pin_tracks fails naming the key} {
    set path [variant no_pin_tracks {^set slice\(pin_tracks\) .*\n} {}]
    expect [check $path $fixtures/xor_ok.gds] 1 "$path: no value for pin_tracks"
} ok

test template_check-12.5 {a letter in the rail width fails naming file, line and value} {
    set path [variant rail_letter {^set slice\(rail_width\) .*$} {set slice(rail_width) 0.3O0}]
    expect [check $path $fixtures/xor_ok.gds] 1 "$path:6: rail_width value \"0.3O0\" is not a number"
} ok

test template_check-12.6 {a unit on the pitch fails} {
    expect [check $cases/pitch_unit.tcl $fixtures/xor_ok.gds] 1 \
        "$cases/pitch_unit.tcl:2: pitch value \"5.04um\" is not a number"
} ok

test template_check-12.7 {a letter in a pin track fails} {
    expect [check $cases/track_letter.tcl $fixtures/xor_ok.gds] 1 \
        "$cases/track_letter.tcl:3: pin track \"0.84O\""
} ok

test template_check-12.8 {a line that is not a set command fails} {
    expect [check $cases/no_set.tcl $fixtures/xor_ok.gds] 1 \
        "$cases/no_set.tcl:3: not a \"set slice(KEY) VALUE\" line: slice(site) 0.480"
} ok

test template_check-12.9 {a zero site fails} {
    expect [check $cases/site_zero.tcl $fixtures/xor_ok.gds] 1 \
        "$cases/site_zero.tcl:3: site value \"0.000\" must be positive"
} ok

test template_check-12.10 {a key set twice fails} {
    expect [check $cases/twice.tcl $fixtures/xor_ok.gds] 1 \
        "$cases/twice.tcl:4: pitch is set again (first on line 2)"
} ok

test template_check-12.11 {an unknown guard style fails} {
    expect [check $cases/guard_ring.tcl $fixtures/xor_ok.gds] 1 \
        "$cases/guard_ring.tcl:3: guard value \"ringguard\" is not a known style"
} ok

test template_check-12.12 {the clock inset is read from the template} {
    set path [variant inset_110 {^set slice\(clock_inset\) .*$} {set slice(clock_inset) 0.110}]
    expect [check $path $fixtures/dff_ok.gds] 1 \
        "dff_ok: Metal2 clock track left end at 0.105 um, template 0.110 um" \
        "dff_ok: Metal2 clock track right end at 6.135 um, template 6.130 um"
} ok

test template_check-12.13 {the pitch is read from the template} {
    set path [variant pitch_5045 {^set slice\(pitch\) .*$} {set slice(pitch) 5.045}]
    expect [check $path $fixtures/xor_ok.gds] 1 "xor_ok: prBoundary height 5.040 um, template pitch 5.045 um"
} ok

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
