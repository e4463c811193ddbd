# Pin access of one cell, by OpenROAD's detailed router.
#
#   env GUSSET_CELL_LEF=build/lef/CELL.lef GUSSET_OUT=build/pin_access/CELL \
#       openroad -exit -no_init -threads 1 checks/pin_access.tcl
#
# Optional: GUSSET_KIT (default $PDK_ROOT/ihp-sg13g2), GUSSET_SITE_LEF
# (default lef/gs_site.lef). A one-instance block of the cell, placed in a
# row of the slice site, with tracks on every routing layer from Metal1 to
# Metal4 at the kit's pitches: x on the vertical layers' pitch (Metal2,
# 0.48 um), y on the horizontal layers' pitch (Metal1, 0.42 um). Each signal
# pin gets a net of its own, and pin_access runs on Metal1 to Metal4. The
# check prints each signal pin's number of access points and fails, naming
# the cell and pin, when any pin has none. A missing or unreadable LEF, a
# LEF without exactly one macro, or an error of OpenROAD fails too.

proc pin_access_fail {message} {
    puts "pin_access: FAIL $message"
    exit 1
}

proc pin_access_env {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {return $::env($name)}
    if {$default eq ""} {pin_access_fail "$name is not set"}
    return $default
}

set kit_default ""
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set kit_default [file join $::env(PDK_ROOT) ihp-sg13g2]
}
set kit [pin_access_env GUSSET_KIT $kit_default]
set tech_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set site_lef [pin_access_env GUSSET_SITE_LEF lef/gs_site.lef]
set cell_lef [pin_access_env GUSSET_CELL_LEF ""]
set out [pin_access_env GUSSET_OUT ""]

foreach path [list $tech_lef $site_lef $cell_lef] {
    if {![file readable $path]} {pin_access_fail "$path is missing"}
}
file mkdir $out

# The cell LEF is read into a library of its own, so that its macros are
# the ones it defines.
set db [ord::get_db]
if {[catch {
    read_lef -tech $tech_lef
    read_lef -library $site_lef
    set before [$db getLibs]
    tee -variable lef_log [list read_lef -library $cell_lef]
} message]} {
    pin_access_fail "$cell_lef: OpenROAD cannot read it: $message"
}
# the abstract must read without a warning
foreach line [split $lef_log \n] {
    if {[regexp {WARNING|ERROR} $line]} {
        pin_access_fail "$cell_lef: OpenROAD warns while reading it: [string trim $line]"
    }
}
set masters {}
foreach lib [$db getLibs] {
    if {$lib in $before} continue
    lappend masters {*}[$lib getMasters]
}
if {[llength $masters] != 1} {
    pin_access_fail "$cell_lef: defines [llength $masters] macros, not one"
}
set master [lindex $masters 0]
set cell [$master getName]
set site [$master getSite]
if {$site eq "NULL" || $site eq ""} {pin_access_fail "$cell_lef: $cell names no site"}

# signal pins, each on a net of its own
set pins {}
foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] in {SIGNAL CLOCK}} {lappend pins [$mterm getName]}
}
if {![llength $pins]} {
    puts "pin_access: $cell has no signal pin"
    puts "pin_access: PASS $cell"
    exit 0
}
set verilog [file join $out $cell.v]
set channel [open $verilog w]
set wires [join [lmap pin $pins {string cat n_ $pin}] ", "]
set connections [join [lmap pin $pins {string cat . $pin (n_ $pin )}] ", "]
puts $channel "module pin_access_top ();\n  wire $wires;\n  $cell u0 ($connections);\nendmodule"
close $channel

# one row: the cell between two sites of margin on either side
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]
set site_x [expr {[$site getWidth] / double($dbu)}]
set height [expr {[$master getHeight] / double($dbu)}]
set width [expr {[$master getWidth] / double($dbu)}]
set margin [expr {2 * $site_x}]
set die_x [expr {$width + 2 * $margin}]
if {[catch {
    read_verilog $verilog
    link_design pin_access_top
    initialize_floorplan -die_area [list 0 0 $die_x $height] \
        -core_area [list $margin 0 [expr {$margin + $width}] $height] -site [$site getName]
} message]} {
    pin_access_fail "$cell: the one-instance block cannot be built: $message"
}

# tracks at the kit's pitches: x from the vertical layers, y from the
# horizontal ones
set x_pitch ""
set y_pitch ""
set layers {}
foreach layer [$tech getLayers] {
    if {[$layer getType] eq "ROUTING"} {lappend layers $layer}
}
if {[llength $layers] < 4} {
    pin_access_fail "$tech_lef: [llength $layers] routing layers, fewer than four"
}
# Metal1 to Metal4
set layers [lrange $layers 0 3]
foreach layer $layers {
    set pitch [expr {[$layer getPitch] / double($dbu)}]
    if {[$layer getDirection] eq "VERTICAL" && $x_pitch eq ""} {set x_pitch $pitch}
    if {[$layer getDirection] eq "HORIZONTAL" && $y_pitch eq ""} {set y_pitch $pitch}
}
if {$x_pitch eq "" || $y_pitch eq "" || $x_pitch <= 0 || $y_pitch <= 0} {
    pin_access_fail "$tech_lef: no vertical and horizontal pitch among [lmap layer $layers {$layer getName}]"
}
foreach layer $layers {
    make_tracks [$layer getName] -x_offset 0 -x_pitch $x_pitch -y_offset 0 -y_pitch $y_pitch
}
puts [format "pin_access: %s in a %.3f x %.3f um block, tracks x %.3f um, y %.3f um on %s" \
    $cell $die_x $height $x_pitch $y_pitch [join [lmap layer $layers {$layer getName}] ", "]]

set block [ord::get_db_block]
set inst [$block findInst u0]
$inst setOrient R0
$inst setLocation [expr {int(round($margin * $dbu))}] 0
$inst setPlacementStatus FIRM

set_routing_layers -signal [[lindex $layers 0] getName]-[[lindex $layers end] getName]
set failed {}
set pin_log ""
if {[catch {tee -variable pin_log {pin_access}} message]} {
    if {[regexp {No access point for u0/(\S+)} $pin_log -> pin]} {
        lappend failed $pin
    } else {
        pin_access_fail "$cell: pin_access stopped: $message"
    }
}

# access points by pin
set count [dict create]
foreach pin $pins {dict set count $pin 0}
foreach point [$block getAccessPoints] {
    set mpin [$point getMPin]
    if {$mpin eq "NULL" || $mpin eq ""} continue
    set name [[$mpin getMTerm] getName]
    if {[dict exists $count $name]} {dict incr count $name}
}
foreach pin $pins {
    set n [dict get $count $pin]
    if {[llength $failed] && $pin ni $failed} {
        # the router stops at the first pin without access
        puts "pin_access: $cell $pin not counted, pin_access stopped at pin [lindex $failed 0]"
        continue
    }
    puts "pin_access: $cell $pin $n access points"
    if {$n == 0 && $pin ni $failed} {lappend failed $pin}
}
if {[llength $failed]} {
    pin_access_fail "$cell: no access point on pin [join $failed {, }]"
}
puts "pin_access: PASS $cell"
exit 0
