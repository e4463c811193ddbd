# tests for tcl/gusset/rules.tcl:  gusset rules load KIT / gusset rule NAME
#
#   tclsh tests/rules.test ?tcltest options?      (from the repo root)
#
# Most cases copy the kit's three rule sources into a fake kit under
# build/test/rules/CASE/ and edit the copy; whole-file cases come from
# tests/cases/rules/.  Needs the IHP SG13G2 kit in $PDK_ROOT (/opt/pdk).

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases rules]
set build [file join $root build test rules]

configure -verbose {pass skip error} {*}$argv

# load the package the way it is used; if another part of the package
# does not load in plain tclsh, fall back to rules.tcl alone
lappend auto_path [file join $root tcl]
if {[catch {package require gusset} msg]} {
    puts "note: package gusset did not load ($msg); testing rules.tcl alone"
    source [file join $root tcl gusset rules.tcl]
    proc ::gusset {command args} {
        return [::gusset::command_$command {*}$args]
    }
}

if {[info exists env(PDK_ROOT)]} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set stock [file join $pdk ihp-sg13g2]
testConstraint kit [expr {[file isfile [file join $stock \
    libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json]]}]
if {![testConstraint kit]} {
    puts "note: no IHP SG13G2 kit at $stock; kit tests are skipped"
}

set rel {
    default libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
    mod     libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json
    extract libs.tech/magic/ihp-sg13g2-extract.tech
}

file delete -force $build
file mkdir $build

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------

proc slurp {path} {
    set chan [open $path r]
    fconfigure $chan -encoding utf-8
    set text [read $chan]
    close $chan
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    fconfigure $chan -encoding utf-8
    puts -nonewline $chan $text
    close $chan
}

# the path of ROLE (default, mod, extract) in fake kit NAME
proc kitfile {name role} {
    global build rel
    return [file join $build $name [dict get $rel $role]]
}

# replace each OLD by NEW; each OLD must occur exactly once
proc edit {text pairs} {
    foreach {old new} $pairs {
        set n [regexp -all -- "***=$old" $text]
        if {$n != 1} {
            error "test setup: \"$old\" occurs $n times, not once"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# build fake kit NAME from copies of the stock files, then apply
#   ROLE edit {OLD NEW ...}    ROLE from CASEFILE    ROLE missing
#   ROLE append TEXT           ROLE cut N (drop the last N characters)
# returns the kit folder
proc kit {name args} {
    global build rel stock cases
    set dir [file join $build $name]
    file delete -force $dir
    dict for {role path} $rel {
        file mkdir [file dirname [file join $dir $path]]
        file copy [file join $stock $path] [file join $dir $path]
    }
    foreach {role action value} $args {
        set path [kitfile $name $role]
        switch -exact -- $action {
            edit    { spit $path [edit [slurp $path] $value] }
            from    { file copy -force [file join $cases $value] $path }
            missing { file delete $path }
            append  { spit $path "[slurp $path]$value" }
            cut     { spit $path [string range [slurp $path] 0 end-$value] }
            default { error "test setup: bad kit action $action" }
        }
    }
    return $dir
}

# line number of the first line of PATH containing TEXT
proc lineof {path text} {
    set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        if {[string first $text $line] >= 0} {
            return $n
        }
    }
    error "test setup: \"$text\" not in $path"
}

# load KIT: "loaded", or the error message
proc try_load {kit} {
    if {[catch {gusset rules load $kit} msg]} {
        return $msg
    }
    return loaded
}

# quote for string match
proc gq {text} {
    return [string map {\\ \\\\ * \\* ? \\? [ \\[ ] \\]} $text]
}

# a load error naming FILE (and LINE), KEY and VALUE?
proc names {msg file line key value} {
    set where [expr {$line eq "" ? $file : "$file:$line"}]
    return [string match "gusset rules: [gq $where]: [gq $key]: [gq $value]: *" $msg]
}

proc unload {} {
    catch {gusset rules load [file join $::build nokit]}
}

# ----------------------------------------------------------------------
# 1. the stock kit
# ----------------------------------------------------------------------

test rules-1.1 {stock kit loads; M1_b, Act_b, Metal1 sidewall coupling} kit {
    gusset rules load $stock
    list [gusset rule M1_b] [gusset rule Act_b] [::gusset::coupling m1 sidewall]
} {0.18 0.21 {28.735 -0.057}}

test rules-1.2 {::gusset::rule is the same as gusset rule} kit {
    gusset rules load $stock
    list [::gusset::rule grid] [::gusset::rule Gat_b] [::gusset::rule Mn_b]
} {0.005 0.18 0.21}

test rules-1.3 {stock coupling: nominal section values, not corner values} kit {
    gusset rules load $stock
    list \
        [::gusset::coupling poly sidewall] \
        [::gusset::coupling m1 sidewall] \
        [::gusset::coupling m2 sidewall] \
        [::gusset::coupling m3 sidewall] \
        [::gusset::coupling m1 sideoverlap] \
        [::gusset::coupling m2 sideoverlap] \
        [::gusset::coupling m2 overlap] \
        [::gusset::coupling m3 overlap] \
        [::gusset::coupling m2 overlap m1]
} {{11.722 -0.023} {28.735 -0.057} {40.981 -0.033} {37.679 -0.045} {m2 31.073} {m1 49.543} {m1 67.225} {m2 67.225} 67.225}

test rules-1.4 {coupling values are also rules} kit {
    gusset rules load $stock
    list [gusset rule cap.m1.sidewall] [gusset rule cap.m1.sidewall.offset] \
        [gusset rule cap.m3.overlap.m2] [gusset rule cap.m1.sideoverlap.m2]
} {28.735 -0.057 67.225 31.073}

test rules-1.5 {rules_source gives the three files read} kit {
    gusset rules load $stock
    set want [lmap role {default mod extract} {
        file join [file normalize $stock] [dict get $rel $role]
    }]
    expr {[::gusset::rules_source] eq $want}
} 1

test rules-1.6 {an unedited copy of the kit loads like the kit} kit {
    gusset rules load [kit copy]
    list [gusset rule M1_b] [::gusset::coupling m1 sidewall] \
        [expr {[::gusset::rules_source] eq [lmap r {default mod extract} {kitfile copy $r}]}]
} {0.18 {28.735 -0.057} 1}

test rules-1.7 {coupling asks for unknown data} kit {
    gusset rules load $stock
    list [catch {::gusset::coupling m4 sidewall} a] $a \
        [catch {::gusset::coupling poly overlap} b] $b \
        [catch {::gusset::coupling m2 overlap m3} c] $c
} {1 {gusset coupling: m4 sidewall: no coupling data for layer m4 (have: m1, m2, m3, poly)} 1 {gusset coupling: poly overlap: no overlap coupling for layer poly (have: sidewall)} 1 {gusset coupling: m2 overlap m3: no overlap coupling from m2 to m3}}

test rules-1.8 {usage errors} {
    list [catch {gusset rules} a] $a [catch {gusset rules load} b] $b \
        [catch {gusset rules frob x} c] $c [catch {gusset rule} d] $d
} {1 {usage: gusset rules load KIT} 1 {usage: gusset rules load KIT} 1 {gusset rules: unknown subcommand "frob"; usage: gusset rules load KIT} 1 {usage: gusset rule NAME}}

# ----------------------------------------------------------------------
# 2. "No value"
# ----------------------------------------------------------------------

test rules-2.1 {LBE_h has no value; reading it aborts naming LBE_h} kit {
    gusset rules load $stock
    set file [file join [file normalize $stock] [dict get $rel default]]
    list [catch {gusset rule LBE_h} msg] $msg $::errorCode
} [list 1 "gusset rule: LBE_h: has no value (the kit gives \"No value\" at [file join [file normalize $stock] [dict get $rel default]]:345)" {GUSSET RULE NOVALUE LBE_h}]

test rules-2.2 {a rule gusset uses given as "No value" aborts the load} kit {
    set kit [kit novalue-M1_a default edit {{"M1_a": 0.16,} {"M1_a": "No value",}}]
    set file [kitfile novalue-M1_a default]
    names [try_load $kit] $file [lineof $file {"M1_a"}] M1_a {"No value"}
} 1

test rules-2.3 {"No value" in a key gusset does not use loads} kit {
    set kit [kit novalue-NW_a1 default edit {{"NW_a1": 1.8,} {"NW_a1": "No value",}}]
    gusset rules load $kit
    list [gusset rule NW_b1] [catch {gusset rule NW_a1} msg] [string match {gusset rule: NW_a1: has no value *} $msg]
} {1.8 1 1}

test rules-2.4 {a name not loaded aborts} kit {
    gusset rules load $stock
    list [catch {gusset rule Nonesuch_z} msg] $msg $::errorCode
} {1 {gusset rule: Nonesuch_z: no such rule in the loaded rules} {GUSSET RULE UNKNOWN Nonesuch_z}}

test rules-2.5 {"no value" in other spelling is not a number} kit {
    set kit [kit novalue-case default edit {{"LBE_h": "No value",} {"LBE_h": "no value",}}]
    set file [kitfile novalue-case default]
    names [try_load $kit] $file [lineof $file {"LBE_h"}] LBE_h {"no value"}
} 1

# ----------------------------------------------------------------------
# 3. and 11. the manufacturing grid
# ----------------------------------------------------------------------

test rules-3.1 {M1_b 0.177 (off the grid) aborts naming file, key, value} kit {
    set kit [kit grid-0.177 default edit {{"M1_b": 0.18,} {"M1_b": 0.177,}}]
    set file [kitfile grid-0.177 default]
    set msg [try_load $kit]
    list [names $msg $file 202 M1_b 0.177] $msg
} [list 1 "gusset rules: [file join $build grid-0.177 [dict get $rel default]]:202: M1_b: 0.177: drawn length is not on the 0.005 um grid"]

test rules-3.2 {M1_b 0.175 (on the grid) loads} kit {
    gusset rules load [kit grid-0.175 default edit {{"M1_b": 0.18,} {"M1_b": 0.175,}}]
    gusset rule M1_b
} 0.175

test rules-3.3 {on-grid values that are inexact in binary load} kit {
    gusset rules load [kit grid-inexact default edit {
        {"M1_b": 0.18,} {"M1_b": 0.285,}
        {"NW_a": 0.62,} {"NW_a": 1.005,}
        {"Gat_a": 0.13,} {"Gat_a": 0.13000,}
    }]
    list [gusset rule M1_b] [gusset rule NW_a] [gusset rule Gat_a]
} {0.285 1.005 0.13000}

test rules-3.4 {an off-grid value in the tech_mod file that the default overrides is not used} kit {
    gusset rules load [kit grid-mod default edit {} mod edit {{"M1_b": 0.18,} {"M1_b": 0.177,}}]
    gusset rule M1_b
} 0.18

test rules-3.5 {an off-grid drawn length taken from the tech_mod file names that file} kit {
    set kit [kit grid-modonly default edit {{"M1_b": 0.18,} {}} mod edit {{"M1_b": 0.18,} {"M1_b": 0.177,}}]
    set file [kitfile grid-modonly mod]
    names [try_load $kit] $file 216 M1_b 0.177
} 1

test rules-11.1 {stock Act_d, Mn_d and Cnt_c_sram are off the grid and load} kit {
    gusset rules load $stock
    list [gusset rule Act_d] [gusset rule Mn_d] [gusset rule Cnt_c_sram]
} {0.122 0.144 0.006}

test rules-11.2 {areas are never grid-checked} kit {
    gusset rules load [kit areas default edit {{"Act_d": 0.122,} {"Act_d": 0.1234,} {"Mn_d": 0.144,} {"Mn_d": 0.1441,}}]
    list [gusset rule Act_d] [gusset rule Mn_d]
} {0.1234 0.1441}

test rules-11.3 {a drawn length less than one grid step off aborts} kit {
    set kit [kit grid-Cnt_c default edit {{"Cnt_c": 0.07,} {"Cnt_c": 0.071,}}]
    set file [kitfile grid-Cnt_c default]
    names [try_load $kit] $file 133 Cnt_c 0.071
} 1

test rules-11.4 {a drawn length half a grid step off aborts} kit {
    set kit [kit grid-Act_b default edit {{"Act_b": 0.21,} {"Act_b": 0.2125,}}]
    set file [kitfile grid-Act_b default]
    names [try_load $kit] $file 38 Act_b 0.2125
} 1

test rules-11.5 {a drawn length a whole grid step away is on the grid and loads} kit {
    gusset rules load [kit grid-step default edit {{"Cnt_c": 0.07,} {"Cnt_c": 0.075,}}]
    gusset rule Cnt_c
} 0.075

test rules-11.6 {a negative length aborts} kit {
    set kit [kit negative default edit {{"Gat_a": 0.13,} {"Gat_a": -0.13,}}]
    set file [kitfile negative default]
    names [try_load $kit] $file 68 Gat_a -0.13
} 1

# ----------------------------------------------------------------------
# 4. values that are not numbers
# ----------------------------------------------------------------------

test rules-4.1 {M1_b "0.18um" aborts naming file, key and value} kit {
    set kit [kit unit-quoted default edit {{"M1_b": 0.18,} {"M1_b": "0.18um",}}]
    set file [kitfile unit-quoted default]
    set msg [try_load $kit]
    list [names $msg $file 202 M1_b {"0.18um"}] $msg
} [list 1 "gusset rules: [file join $build unit-quoted [dict get $rel default]]:202: M1_b: \"0.18um\": not a number (nor \"No value\")"]

test rules-4.2 {M1_b 0.18um unquoted aborts (tcllib json would read 0.18)} kit {
    set kit [kit unit-bare default edit {{"M1_b": 0.18,} {"M1_b": 0.18um,}}]
    set file [kitfile unit-bare default]
    names [try_load $kit] $file 202 M1_b 0.18um
} 1

test rules-4.3 {bad text in the tech_mod file aborts although the default overrides it} kit {
    set kit [kit unit-mod mod edit {{"M1_b": 0.18,} {"M1_b": "0.18um",}}]
    set file [kitfile unit-mod mod]
    names [try_load $kit] $file 216 M1_b {"0.18um"}
} 1

test rules-4.4 {bad text in a key gusset does not use aborts} kit {
    set kit [kit unit-other default edit {{"NW_a1": 1.8,} {"NW_a1": "1.8 um",}}]
    set file [kitfile unit-other default]
    names [try_load $kit] $file [lineof $file {"NW_a1"}] NW_a1 {"1.8 um"}
} 1

# each value in place of M1_b's 0.18 -> the reason given
set n 0
foreach {bad reason} {
    {"0.18"}        {M1_b: "0.18": not a number (nor "No value")}
    true            {M1_b: true: not a number (nor "No value")}
    null            {M1_b: null: not a number (nor "No value")}
    {[0.18]}        {M1_b: [...]: not a number (nor "No value")}
    {{"v": 0.18}}   {M1_b: {...}: not a number (nor "No value")}
    00.18           {M1_b: 00.18: not a number (nor "No value")}
    .18             {M1_b: .18: not a number (nor "No value")}
    1.              {M1_b: 1.: not a number (nor "No value")}
    0x12            {M1_b: 0x12: not a number (nor "No value")}
    +0.18           {M1_b: +0.18: not a number (nor "No value")}
    0,18            {not valid JSON: expected a key string, found 18}
} {
    incr n
    test rules-4.5.$n "M1_b $bad aborts naming file, key, value" kit {
        set kit [kit bad-$n default edit [list {"M1_b": 0.18,} "\"M1_b\": $bad,"]]
        try_load $kit
    } "gusset rules: [kitfile bad-$n default]:202: $reason"
}

test rules-4.6 {values that are JSON numbers: integer and exponent forms} kit {
    gusset rules load [kit numbers default edit {{"LU_a": 20.0,} {"LU_a": 20,} {"LU_b": 20.0,} {"LU_b": 2e1,}}]
    list [gusset rule LU_a] [gusset rule LU_b]
} {20 2e1}

# ----------------------------------------------------------------------
# 5. missing files, missing kit
# ----------------------------------------------------------------------

test rules-5.1 {a missing default rule file aborts naming the file} kit {
    set kit [kit miss-default default missing {}]
    try_load $kit
} "gusset rules: [kitfile miss-default default]: rule file missing"

test rules-5.2 {a missing tech_mod rule file aborts naming the file} kit {
    set kit [kit miss-mod mod missing {}]
    try_load $kit
} "gusset rules: [kitfile miss-mod mod]: rule file missing"

test rules-5.3 {a missing extract tech file aborts naming the file} kit {
    set kit [kit miss-extract extract missing {}]
    try_load $kit
} "gusset rules: [kitfile miss-extract extract]: rule file missing"

test rules-5.4 {the kit path nokit aborts} {
    list [try_load nokit] $::errorCode
} {{gusset rules: nokit: kit folder does not exist} {GUSSET RULES LOAD}}

test rules-5.5 {an empty kit path aborts} {
    try_load {}
} {gusset rules: kit folder not given}

# ----------------------------------------------------------------------
# 6. merging the two JSON files
# ----------------------------------------------------------------------

test rules-6.1 {a key in both files takes the default file's value} kit {
    gusset rules load [kit merge mod edit {{"M1_b": 0.18,} {"M1_b": 0.2,}}]
    gusset rule M1_b
} 0.18

test rules-6.2 {a key only in the tech_mod file is added} kit {
    gusset rules load [kit merge-add mod edit {{"npn_corner": 0.18,} {"npn_corner": 0.18, "Gusset_x": 1.5,}}]
    list [gusset rule npn_corner] [gusset rule Gusset_x] [gusset rule Cnt_c_sram]
} {0.18 1.5 0.006}

test rules-6.3 {a rule gusset uses found only in the tech_mod file is taken from it} kit {
    gusset rules load [kit merge-modonly default edit {{"Act_b": 0.21,} {}} mod edit {{"Act_b": 0.21,} {"Act_b": 0.22,}}]
    gusset rule Act_b
} 0.22

test rules-6.4 {the default file's "No value" wins over a tech_mod number} kit {
    gusset rules load [kit merge-novalue mod edit {{"LBE_h": "No value",} {"LBE_h": 1.0,}}]
    list [catch {gusset rule LBE_h} msg] [string match {gusset rule: LBE_h: has no value*} $msg]
} {1 1}

# ----------------------------------------------------------------------
# 7. coupling offsets and the extract tech file
# ----------------------------------------------------------------------

set m1line {defaultsidewall    allm1 metal1 28.735 -0.057}

test rules-7.1 {the kit's negative Metal1 sidewall offset loads} kit {
    gusset rules load $stock
    list [lindex [::gusset::coupling m1 sidewall] 1] [gusset rule cap.m1.sidewall.offset]
} {-0.057 -0.057}

test rules-7.2 {offset -0.18 with M1_b 0.18 (sum 0) aborts} kit {
    set kit [kit offset-0.18 extract edit [list $m1line {defaultsidewall    allm1 metal1 28.735 -0.18}]]
    set msg [try_load $kit]
    list [names $msg [kitfile offset-0.18 extract] 212 cap.m1.sidewall.offset -0.18] $msg
} [list 1 "gusset rules: [kitfile offset-0.18 extract]:212: cap.m1.sidewall.offset: -0.18: spacing M1_b 0.18 plus offset -0.18 is not positive"]

test rules-7.3 {offset -0.2 with M1_b 0.18 aborts} kit {
    set kit [kit offset-0.2 extract edit [list $m1line {defaultsidewall    allm1 metal1 28.735 -0.2}]]
    names [try_load $kit] [kitfile offset-0.2 extract] 212 cap.m1.sidewall.offset -0.2
} 1

test rules-7.4 {offset -0.175 with M1_b 0.18 (just inside) loads} kit {
    gusset rules load [kit offset-0.175 extract edit [list $m1line {defaultsidewall    allm1 metal1 28.735 -0.175}]]
    list [::gusset::coupling m1 sidewall] [gusset rule cap.m1.sidewall.offset]
} {{28.735 -0.175} -0.175}

test rules-7.5 {the spacing rule is read from the JSON: M1_b 0.2 admits offset -0.18} kit {
    gusset rules load [kit offset-spacing \
        default edit {{"M1_b": 0.18,} {"M1_b": 0.2,}} \
        extract edit [list $m1line {defaultsidewall    allm1 metal1 28.735 -0.18}]]
    ::gusset::coupling m1 sidewall
} {28.735 -0.18}

test rules-7.6 {Metal2 offset is checked against Mn_b (0.21)} kit {
    set kit [kit offset-m2 extract edit {{defaultsidewall    allm2 metal2 40.981 -0.033} {defaultsidewall    allm2 metal2 40.981 -0.21}}]
    names [try_load $kit] [kitfile offset-m2 extract] 238 cap.m2.sidewall.offset -0.21
} 1

test rules-7.7 {a garbled coefficient names file, line and value} kit {
    set kit [kit tech-garbled extract edit [list $m1line {defaultsidewall    allm1 metal1 28.7x5 -0.057}]]
    try_load $kit
} "gusset rules: [kitfile tech-garbled extract]:212: cap.m1.sidewall: 28.7x5: not a number"

test rules-7.8 {a garbled offset names file, line and value} kit {
    set kit [kit tech-garbled-offset extract edit [list $m1line {defaultsidewall    allm1 metal1 28.735 -0.057um}]]
    names [try_load $kit] [kitfile tech-garbled-offset extract] 212 cap.m1.sidewall.offset -0.057um
} 1

test rules-7.9 {a garbled overlap coefficient names file, line and value} kit {
    set kit [kit tech-garbled-overlap extract edit {{defaultoverlap     allm3 metal3 allm2 metal2 67.225} {defaultoverlap     allm3 metal3 allm2 metal2 67,225}}]
    names [try_load $kit] [kitfile tech-garbled-overlap extract] 300 cap.m3.overlap.m2 67,225
} 1

test rules-7.10 {a negative coefficient aborts} kit {
    set kit [kit tech-negative extract edit [list $m1line {defaultsidewall    allm1 metal1 -28.735 -0.057}]]
    names [try_load $kit] [kitfile tech-negative extract] 212 cap.m1.sidewall -28.735
} 1

test rules-7.11 {a small extract file: only lines for the nominal variant of the first style} kit {
    gusset rules load [kit mini extract from mini-extract.tech]
    list \
        [::gusset::coupling poly sidewall] \
        [::gusset::coupling m1 sidewall] \
        [::gusset::coupling m2 sidewall] \
        [::gusset::coupling m3 sidewall] \
        [::gusset::coupling m1 sideoverlap] \
        [::gusset::coupling m2 sideoverlap] \
        [::gusset::coupling m2 overlap] \
        [::gusset::coupling m3 overlap] \
        [gusset rule cap.m1.sidewall.offset]
} {{11.5 -0.02} {28.5 0} {40.5 -0.03} {37.5 -0.04} {m2 31.5} {m1 49.5} {m1 67.5} {m2 66.5} 0}

test rules-7.12 {a coupling line gusset uses given only for a corner aborts} kit {
    set kit [kit mini-corner extract from mini-extract.tech extract edit {
        { defaultoverlap     allm3 metal3 allm2 metal2 66.5} {}
    }]
    try_load $kit
} "gusset rules: [kitfile mini-corner extract]: cap.m3.overlap.m2: (missing): no nominal line \"defaultoverlap allm3 metal3 allm2 metal2 ...\""

test rules-7.13 {a nominal coupling line given twice aborts} kit {
    set kit [kit mini-twice extract from mini-extract.tech extract edit {
        {variants (lvs)} {variants (),(lvs)}
    }]
    set file [kitfile mini-twice extract]
    set first [lineof $file {allm1 metal1 9.9}]
    set second [lineof $file {allm1 metal1 28.5}]
    set msg [try_load $kit]
    list [names $msg $file $first,$second cap.m1.sidewall 9.9,28.5] $msg
} [list 1 "gusset rules: [kitfile mini-twice extract]:[lineof [file join $cases mini-extract.tech] {allm1 metal1 9.9}],[lineof [file join $cases mini-extract.tech] {allm1 metal1 28.5}]: cap.m1.sidewall: 9.9,28.5: nominal line \"defaultsidewall allm1 metal1 ...\" given 2 times"]

test rules-7.14 {capacitance units other than microns abort} kit {
    set kit [kit mini-units extract from mini-extract.tech extract edit {"units\tmicrons" "units\tlambda"}]
    try_load $kit
} "gusset rules: [kitfile mini-units extract]:[lineof [file join $cases mini-extract.tech] "units\tmicrons"]: units: lambda: capacitances need \"units microns\""

test rules-7.15 {a tech file with no extract section aborts} kit {
    set kit [kit mini-noextract extract edit {"\nextract\n" "\nextrac\n"}]
    try_load $kit
} "gusset rules: [kitfile mini-noextract extract]: extract: (missing): no extract section"

test rules-7.16 {too many values on a coupling line abort} kit {
    set kit [kit tech-extra extract edit [list $m1line "$m1line 1.0"]]
    names [try_load $kit] [kitfile tech-extra extract] 212 cap.m1.sidewall {28.735 -0.057 1.0}
} 1

# ----------------------------------------------------------------------
# 8. a failed load leaves nothing loaded
# ----------------------------------------------------------------------

test rules-8.1 {nokit after a good load: nothing loaded} kit {
    gusset rules load $stock
    set before [gusset rule M1_b]
    set err [try_load nokit]
    list $before [catch {gusset rule M1_b} msg] $msg [::gusset::rules_source] \
        [catch {::gusset::coupling m1 sidewall} msg2] $msg2
} {0.18 1 {gusset rule: M1_b: no rules loaded (run gusset rules load KIT first)} {} 1 {gusset coupling: m1 sidewall: no rules loaded (run gusset rules load KIT first)}}

test rules-8.2 {an off-grid kit after a good load: nothing loaded} kit {
    gusset rules load $stock
    try_load [kit grid-0.177 default edit {{"M1_b": 0.18,} {"M1_b": 0.177,}}]
    list [catch {gusset rule Act_b} msg] $msg $::errorCode
} {1 {gusset rule: Act_b: no rules loaded (run gusset rules load KIT first)} {GUSSET RULE NOTLOADED}}

test rules-8.3 {a bad coupling offset after a good load: nothing loaded} kit {
    gusset rules load $stock
    try_load [kit offset-0.18 extract edit [list $m1line {defaultsidewall    allm1 metal1 28.735 -0.18}]]
    list [catch {gusset rule M1_b} msg] $msg
} {1 {gusset rule: M1_b: no rules loaded (run gusset rules load KIT first)}}

# ----------------------------------------------------------------------
# 9. a missing key that gusset uses
# ----------------------------------------------------------------------

test rules-9.1 {Act_b removed from both files aborts naming Act_b} kit {
    set kit [kit no-Act_b default edit {{"Act_b": 0.21,} {}} mod edit {{"Act_b": 0.21,} {}}]
    try_load $kit
} "gusset rules: [kitfile no-Act_b default], [kitfile no-Act_b mod]: Act_b: (missing): a rule gusset uses is in neither file"

test rules-9.2 {a file without drc_rules aborts naming file and drc_rules} kit {
    set kit [kit no-drc_rules mod edit {{"drc_rules": } {"drc_rulez": }}]
    try_load $kit
} "gusset rules: [kitfile no-drc_rules mod]: drc_rules: (missing): the file has no drc_rules"

test rules-9.3 {a missing nominal coupling line aborts naming it} kit {
    set kit [kit no-m3m2 extract edit {{ defaultoverlap     allm3 metal3 allm2 metal2 67.225} {}}]
    try_load $kit
} "gusset rules: [kitfile no-m3m2 extract]: cap.m3.overlap.m2: (missing): no nominal line \"defaultoverlap allm3 metal3 allm2 metal2 ...\""

test rules-9.4 {the grid key removed from both files aborts naming grid} kit {
    set kit [kit no-grid default edit {{"grid": 0.005,} {}} mod edit {{"grid": 0.005,} {}}]
    try_load $kit
} "gusset rules: [kitfile no-grid default], [kitfile no-grid mod]: grid: (missing): a rule gusset uses is in neither file"

# ----------------------------------------------------------------------
# 10. garbled JSON
# ----------------------------------------------------------------------

test rules-10.1 {garbled JSON (tests/cases/rules/garbled.json) aborts naming the file} kit {
    set kit [kit garbled default from garbled.json]
    try_load $kit
} "gusset rules: [kitfile garbled default]:5: not valid JSON: expected , or \}, found \"Act_b\""

test rules-10.2 {a truncated copy of the tech_mod file aborts naming the file} kit {
    set kit [kit truncated mod cut 40]
    string match "gusset rules: [gq [kitfile truncated mod]]:*: not valid JSON: *" [try_load $kit]
} 1

test rules-10.3 {text after the JSON value aborts naming the file} kit {
    set kit [kit trailing default append "\n\}\n"]
    string match "gusset rules: [gq [kitfile trailing default]]:*: not valid JSON: text after the end: \}" [try_load $kit]
} 1

test rules-10.4 {an unterminated string aborts naming the file} kit {
    set kit [kit unterminated mod edit {{"sealring_complete_edgeBox": "25u"} {"sealring_complete_edgeBox": "25u}}]
    string match "gusset rules: [gq [kitfile unterminated mod]]:*: not valid JSON: *" [try_load $kit]
} 1

test rules-10.5 {a bare word outside drc_rules aborts naming the file} kit {
    set kit [kit bare-pcells mod edit {{"sealring_complete_edgeBox": "25u"} {"sealring_complete_edgeBox": 25u}}]
    set file [kitfile bare-pcells mod]
    expr {[try_load $kit] eq "gusset rules: $file:[lineof $file sealring_complete_edgeBox]: not valid JSON: bad value 25u"}
} 1

test rules-10.6 {a key given twice in drc_rules aborts} kit {
    set kit [kit twice default edit {{"M1_b": 0.18,} {"M1_b": 0.18, "M1_b": 0.2,}}]
    names [try_load $kit] [kitfile twice default] 202 M1_b 0.2
} 1

test rules-10.7 {an empty file aborts naming the file} kit {
    set kit [kit empty default cut 100000]
    try_load $kit
} "gusset rules: [kitfile empty default]:1: not valid JSON: empty file"

# ----------------------------------------------------------------------
# the rule table
# ----------------------------------------------------------------------

test rules-12.1 {the table holds every key the brief names, with its kind} {
    set table {}
    foreach line [split $::gusset::rule_table \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            dict set table [lindex $line 0] [lrange $line 1 end]
        }
    }
    set wrong {}
    foreach {names want} {
        {Act_a Act_b Gat_a Gat_b Gat_c Gat_d Gat_e Cnt_a Cnt_b Cnt_c Cnt_d Cnt_e
         Cnt_f Cnt_g1 Cnt_g2 M1_a M1_b M1_c M1_c1 M1_d V1_a V1_b V1_c V1_c1
         Mn_a Mn_b Mn_c NW_a NW_b NW_c NW_d NW_e NW_f pSD_a pSD_b pSD_c pSD_d}
        {length drawn}
        {grid Cnt_c_sram LU_a LU_b LU_c LU_d} length
        {Act_d Mn_d} area
    } {
        foreach name $names {
            if {![dict exists $table $name] || [dict get $table $name] ne $want} {
                lappend wrong $name
            }
        }
    }
    set wrong
} {}

test rules-12.2 {a bad table line aborts the load} kit {
    set saved $::gusset::rule_table
    try {
        append ::gusset::rule_table "\n        Foo_a  lenght  drawn\n"
        try_load $stock
    } finally {
        set ::gusset::rule_table $saved
    }
} {gusset rules: rule table: bad line: Foo_a  lenght  drawn}

test rules-12.3 {a key added to the table with one line is checked on load} kit {
    set saved $::gusset::rule_table
    try {
        append ::gusset::rule_table "\n        NW_a1  length  drawn\n        Cnt_b1_nr count\n"
        set a [try_load [kit table-add]]
        set b [gusset rule Cnt_b1_nr]
        set c [try_load [kit table-add-bad default edit {{"NW_a1": 1.8,} {"NW_a1": 1.801,}}]]
    } finally {
        set ::gusset::rule_table $saved
    }
    list $a $b [names $c [kitfile table-add-bad default] [lineof [kitfile table-add-bad default] {"NW_a1"}] NW_a1 1.801]
} {loaded 4 1}

unload
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
