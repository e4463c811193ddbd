# rule spacing fault: a kit whose Act_b is one grid step below the rule
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set fake build/fault/kit
set deck libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json

# link the kit's other sources
file delete -force $fake
foreach path {
    libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json
    libs.tech/magic/ihp-sg13g2-extract.tech
    libs.tech/ngspice/models
    libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
} {
    file mkdir [file dirname [file join $fake $path]]
    file link -symbolic [file join $fake $path] [file join $kit $path]
}

# lower Act_b by 0.005 um in a copy of the rule file
set channel [open [file join $kit $deck]]
set text [read $channel]
close $channel
set count [regsub {("Act_b"\s*:\s*)0\.21\M} $text {\10.205} text]
if {$count != 1} {
    puts stderr "rule_spacing: Act_b 0.21 not found once in [file join $kit $deck]"
    exit 1
}
file mkdir [file dirname [file join $fake $deck]]
set channel [open [file join $fake $deck] w]
puts -nonewline $channel $text
close $channel
puts "rule_spacing: Act_b lowered to 0.205 um in $fake"

# rebuild the cells only
exec make cells KIT=$fake >@ stdout 2>@ stderr
