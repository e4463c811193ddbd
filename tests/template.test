# slice template tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require gusset
gusset rules load [file join $env(PDK_ROOT) ihp-sg13g2]

set cases tests/cases/template
set build build/test/template_slice
file delete -force $build
file mkdir $build

# helpers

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

proc compute_error {args} {
    if {![catch {::gusset::template_compute {*}$args} message]} {
        return "no error"
    }
    return $message
}

proc read_error {path} {
    if {![catch {::gusset::template_read $path} message]} {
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

# smallest pitch: NMOS bottom 1.105, gap 0.62, two Act_a 0.30 and the
# top bands 0.585 + 0.03 + 0.30 add up to 2.940 um

test template-1.1 {pitch 2.940 um fits with the stock rules} {
    dict get [::gusset::template_compute 2.940 0.48 m2track] pitch
} 2.940

test template-1.2 {pitch 2.935 um aborts, short by 0.005 um, naming the pitch} {
    contains [compute_error 2.935 0.48 m2track] "short by 0.005 um" 2.935
} ok

test template-1.6 {an NMOS share outside 0 to 1 aborts naming it} {
    set message [expr {[catch {::gusset::template_compute 5.04 0.48 m2track 1.0} text] ? $text : "no error"}]
    contains $message -nmos 1.0
} ok

test template-1.3 {a pitch that is not a number aborts} {
    contains [compute_error wide 0.48 m2track] wide
} ok

test template-1.4 {an off-grid pitch (5.042) aborts naming it} {
    contains [compute_error 5.042 0.48 m2track] 5.042 grid
} ok

test template-1.5 {an unknown guard style aborts naming it} {
    contains [compute_error 5.04 0.48 ringguard] ringguard
} ok

# the committed template

test template-2.1 {gusset template slice writes the committed template/slice.tcl} {
    gusset template slice -pitch 5.04 -site 0.48 -guard m2track -out $build/slice.tcl
    expr {[slurp $build/slice.tcl] eq [slurp template/slice.tcl]}
} 1

test template-2.2 {rule values behind the hand calculations below} {
    lmap name {M1_e_w M1_b V1_a V1_c Cnt_a Cnt_c Mn_a Mn_b Act_b pSD_c1 pSD_j pSD_d1 pSD_i Gat_c Gat_d} {
        gusset rule $name
    }
} {0.3 0.18 0.19 0.01 0.16 0.07 0.2 0.21 0.21 0.03 0.3 0.03 0.3 0.18 0.07}

# Hand calculations from the rule values of template-2.2. Pad height is
# max(Cnt_a, V1_a + 2 V1_c) = 0.21 and the tap half height Cnt_a/2 + Cnt_c
# = 0.15, so the ptap strip tops out at 0.585.
set hand [dict create \
    rail_width    0.30 \
    ptap_y        [expr {0.30 / 2 + 0.18 + 0.21 / 2}] \
    clock_track_y [expr {0.435 + 0.20 + 0.21}] \
    nmos_bottom   [expr {max(0.585 + 0.21, 0.585 + 0.03 + 0.30, 0.585 + 0.18 + 0.07, 0.845 + 0.20 / 2 + 0.21 + 0.20 / 2 - 0.07 - 0.16 / 2)}] \
    pmos_top      [expr {5.04 - 0.585 - 0.03 - 0.30}] \
    ntap_y        [expr {5.04 - 0.435}]]

test template-2.3 {committed values match the hand calculations} {
    set template [::gusset::template_read template/slice.tcl]
    set wrong {}
    dict for {key value} $hand {
        if {[dict get $template $key] ne [format %.3f $value]} {
            lappend wrong "$key [dict get $template $key] (hand [format %.3f $value])"
        }
    }
    set wrong
} {}

test template-2.4 {hand values in the expected form} {
    lmap key [dict keys $hand] {format %.3f [dict get $hand $key]}
} {0.300 0.435 0.845 1.105 4.125 4.605}

test template-2.5 {the NMOS band lies between the clock track and the NWell} {
    set template [::gusset::template_read template/slice.tcl]
    dict with template {
        list [expr {$nmos_bottom >= $clock_track_y + $track_width / 2 - 1e-9}] \
            [expr {$nmos_top < $nwell_y}] [expr {$pmos_bottom > $nwell_y}] [expr {$pmos_top < $ntap_bottom}]
    }
} {1 1 1 1}

# reading template files

test template-3.1 {a missing template file aborts naming it} {
    contains [read_error $cases/nonesuch.tcl] $cases/nonesuch.tcl
} ok

test template-3.2 {a garbled template file aborts naming it} {
    contains [read_error $cases/garbled.tcl] $cases/garbled.tcl
} ok

test template-3.3 {a template without nmos_top aborts naming the file and the key} {
    set path $build/no_nmos_top.tcl
    spit $path [regsub -line {^set slice\(nmos_top\) .*\n} [slurp template/slice.tcl] {}]
    contains [read_error $path] $path nmos_top
} ok

test template-3.4 {template_read gives every key of template_compute} {
    set computed [::gusset::template_compute 5.04 0.48 m2track]
    set read [::gusset::template_read template/slice.tcl]
    list [lsort [dict keys $read]] [expr {[dict size $read] == [dict size $computed]}]
} [list [lsort [dict keys [::gusset::template_compute 5.04 0.48 m2track]]] 1]

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
