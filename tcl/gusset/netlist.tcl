# transistor netlist reader

namespace eval ::gusset {
    # largest least load that a dynamic output may state, in fF
    variable load_limit 100.0
    variable stage_kinds {static-inverting static-noninverting static-nonmonotonic
        n-latch p-latch n-dynamic p-dynamic}
}

# Convert a SPICE number with an optional scale suffix.
proc ::gusset::spice_value {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "$where: cannot read the number \"$text\""
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Convert a SPICE number with an optional scale suffix to um.
proc ::gusset::spice_um {text where} {
    return [expr {round([spice_value $text $where] * 1e9) / 1e3}]
}

# Parse one .subckt with its E-TSPC annotations.
# Lines of a SPICE file with continuations joined, as {number text}, each
# numbered by its first line.
proc ::gusset::spice_records {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set records {}
    set number 0
    foreach line $lines {
        incr number
        if {[string match +* $line]} {
            if {![llength $records]} {
                error "$path:$number: a continuation line with no line before it: \"$line\""
            }
            lset records end 1 "[lindex $records end 1] [string range $line 1 end]"
        } else {
            lappend records [list $number $line]
        }
    }
    return $records
}

proc ::gusset::netlist_read {path} {
    if {![file readable $path]} {
        error "gusset: netlist $path is missing"
    }
    set records [spice_records $path]

    set cell ""
    set subckt_where $path
    set where_of [dict create]
    set ports {}
    set devices {}
    set notes [dict create clock "" stages {} dynamic {} outputs {} loads {}]
    set inside 0
    foreach record $records {
        lassign $record number line
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set head [string tolower [lindex $words 0]]

        # annotations
        if {$head eq "*@"} {
            if {!$inside} {error "$where: annotation outside the .subckt"}
            set key [lindex $words 1]
            switch -- $key {
                clock {
                    if {[llength $words] != 3} {error "$where: expected \"*@ clock PORT\""}
                    dict set notes clock [lindex $words 2]
                    dict set where_of clock $where
                }
                stage {
                    if {[llength $words] != 5} {error "$where: expected \"*@ stage NAME KIND OUTPUT\""}
                    set kind [lindex $words 3]
                    if {$kind ni $::gusset::stage_kinds} {
                        error "$where: unknown stage kind \"$kind\""
                    }
                    dict lappend notes stages [lrange $words 2 4]
                    dict set where_of stage,[lindex $words 2] $where
                }
                dynamic {
                    if {[llength $words] != 3} {error "$where: expected \"*@ dynamic NET\""}
                    dict lappend notes dynamic [lindex $words 2]
                    dict set where_of dynamic,[lindex $words 2] $where
                }
                output {
                    if {[llength $words] != 4} {error "$where: expected \"*@ output PORT static\""}
                    dict lappend notes outputs [lrange $words 2 3]
                }
                load {
                    if {[llength $words] != 4} {error "$where: expected \"*@ load PORT CAPACITANCE\""}
                    lassign $words - - port text
                    # A bare SPICE number is farads, so a forgotten suffix would state a load of 1 F.
                    if {![regexp -nocase {^(.*[0-9][fp])f?$} $text -> number]} {
                        error "$where: load \"$text\" is not a capacitance in f or p (1.0f, 0.5pF)"
                    }
                    set femtofarads [expr {[spice_value $number $where] * 1e15}]
                    if {$femtofarads <= 0 || $femtofarads > $::gusset::load_limit} {
                        error "$where: load \"$text\" must lie above 0 and at most $::gusset::load_limit fF"
                    }
                    if {[dict exists $notes loads $port]} {
                        error "$where: a second load on \"$port\" (the first is at [dict get $where_of load,$port])"
                    }
                    dict set notes loads $port [expr {round($femtofarads * 1e6) / 1e6}]
                    dict set where_of load,$port $where
                }
                default {error "$where: unknown annotation \"$key\""}
            }
            continue
        }
        if {[string index $head 0] eq "*"} continue

        switch -glob -- $head {
            .subckt {
                if {$cell ne ""} {error "$where: a second .subckt"}
                set cell [lindex $words 1]
                set ports [lrange $words 2 end]
                set inside 1
                set subckt_where $where
            }
            .ends {
                set inside 0
            }
            .end - .include - .lib - .param - .option* {
                if {$inside} {error "$where: \"[lindex $words 0]\" inside the .subckt"}
            }
            m* - x* {
                if {!$inside} {error "$where: device outside the .subckt"}
                lappend devices [netlist_device $words $where $ports]
            }
            default {
                error "$where: cannot read \"[lindex $words 0]\""
            }
        }
    }
    if {$cell eq ""} {error "gusset: $path holds no .subckt"}
    if {$inside} {error "$subckt_where: .subckt $cell has no .ends"}
    if {![llength $devices]} {error "$subckt_where: .subckt $cell has no devices"}

    # ports and annotations name real nets
    foreach supply {VDD VSS VNW VSUB} {
        if {$supply ni $ports} {error "$subckt_where: .subckt $cell has no port $supply"}
    }
    set nets [lsort -unique [concat $ports {*}[lmap device $devices {
        list [dict get $device d] [dict get $device g] [dict get $device s]
    }]]]
    set used [concat {VDD VSS VNW VSUB} {*}[lmap device $devices {
        list [dict get $device d] [dict get $device g] [dict get $device s]
    }]]
    foreach port $ports {
        if {$port ni $used} {error "$subckt_where: port \"$port\" reaches no device"}
    }
    set clock [dict get $notes clock]
    if {$clock ne "" && $clock ni $ports} {
        error "[dict get $where_of clock]: clock \"$clock\" is not a port"
    }
    foreach net [dict get $notes dynamic] {
        if {$net ni $nets} {error "[dict get $where_of dynamic,$net]: dynamic node \"$net\" is not a net"}
    }
    dict for {net load} [dict get $notes loads] {
        if {$net ni $ports} {
            error "[dict get $where_of load,$net]: load on \"$net\", which is not a port"
        }
        if {$net ni [dict get $notes dynamic]} {
            error "[dict get $where_of load,$net]: load on \"$net\", which is not a dynamic node"
        }
    }
    foreach stage [dict get $notes stages] {
        if {[lindex $stage 2] ni $nets} {
            error "[dict get $where_of stage,[lindex $stage 0]]: stage [lindex $stage 0] output \"[lindex $stage 2]\" is not a net"
        }
    }
    return [dict create cell $cell ports $ports devices $devices nets $nets notes $notes path $path \
        where $where_of subckt_where $subckt_where]
}

proc ::gusset::netlist_device {words where ports} {
    set name [lindex $words 0]
    set positional {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] > 0} {
            lassign [split $word =] key value
            dict set params [string tolower $key] $value
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] != 5} {
        error "$where: device $name needs drain, gate, source, bulk and model"
    }
    lassign $positional drain gate source bulk model
    switch -- $model {
        sg13_lv_nmos {set type n; set want_bulk VSUB}
        sg13_lv_pmos {set type p; set want_bulk VNW}
        default {error "$where: device $name has model \"$model\"; only sg13_lv_nmos and sg13_lv_pmos are drawn"}
    }
    if {$bulk ne $want_bulk} {
        error "$where: device $name has bulk \"$bulk\"; a $model bulk must be $want_bulk"
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {error "$where: device $name has no $key"}
    }
    set width [spice_um [dict get $params w] $where]
    set length [spice_um [dict get $params l] $where]
    if {[dict exists $params nf] && [dict exists $params ng] && [dict get $params nf] ne [dict get $params ng]} {
        error "$where: device $name has nf=[dict get $params nf] and ng=[dict get $params ng]; give one finger count"
    }
    set fingers 1
    set finger_key nf
    foreach key {nf ng} {
        if {[dict exists $params $key]} {
            set fingers [dict get $params $key]
            set finger_key $key
        }
    }
    set multiplier [expr {[dict exists $params m] ? [dict get $params m] : 1}]
    foreach {key value} [list $finger_key $fingers m $multiplier] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$where: device $name has $key=$value; a whole number of at least 1 is needed"
        }
    }
    if {$width < [rule Act_a] - 1e-9} {
        error "$where: device $name has w=[dict get $params w], under the rule minimum [rule Act_a] um (Act_a)"
    }
    if {$length < [rule Gat_a] - 1e-9} {
        error "$where: device $name has l=[dict get $params l], under the rule minimum [rule Gat_a] um (Gat_a)"
    }
    return [dict create name $name type $type d $drain g $gate s $source b $bulk \
        w $width l $length nf $fingers m $multiplier where $where]
}
