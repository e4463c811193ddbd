# synth case build session
source flow/settings.tcl

if {[catch {gusset rules load $kit} message]} {
    puts stderr "gusset: $message"
    exit 1
}

# cases that fail stay listed in signoff/pending as miss:synth:CASE
set channel [open signoff/pending]
set listed [regexp -all -inline -line {^miss:synth:(gs_case_\S+)} [read $channel]]
close $channel
set listed [lmap {row case} $listed {set case}]

# one cell's failure leaves the others to build
set root [pwd]
set failed {}
set mended {}
foreach cell $cells {
    file delete -force [file join $out gds $cell.gds] [file join $out lef $cell.lef] [file join $out reports $cell.txt]
    set netlist [file join $source $cell.spice]
    set started [tcl::clock::milliseconds]
    if {[catch {
        gusset synth $cell $netlist -template $template -out $out
        set seconds [expr {([tcl::clock::milliseconds] - $started) / 1000.0}]
        # signoff places a row cell between taps from its abstract
        gusset views $cell -lef -netlist $netlist -out $out
    } message]} {
        # synth may fail while it works in its .mag folder
        cd $root
        if {$cell in $listed} {
            puts "gusset: case $cell: listed miss miss:synth:$cell: [lindex [split $message \n] 0]"
        } else {
            puts "gusset: case $cell: FAILED: [lindex [split $message \n] 0]"
            lappend failed $cell
        }
        continue
    }
    puts [format "gusset: case %s: built in %.1f s" $cell $seconds]
    if {$cell in $listed} {
        puts "gusset: case $cell: builds, so miss:synth:$cell must leave signoff/pending and the case join signoff/synth_cases.toml"
        lappend mended $cell
    }
}

if {[llength $failed] || [llength $mended]} {
    puts "gusset: [llength $failed] of [llength $cells] cases failed: $failed; listed but built: $mended"
    exit 1
}
exit 0
