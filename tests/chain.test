# E-TSPC chain check tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require gusset
gusset rules load [file join $env(PDK_ROOT) ihp-sg13g2]

set cases tests/cases/chain
set test_cells $cases/cells

# helpers

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# line number of the first line of PATH containing TEXT
proc lineof {path text} {
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string first $text $line] >= 0} {
            return $number
        }
    }
    error "test setup: \"$text\" not in $path"
}

proc check_message {path {cells tests/cases/chain/cells}} {
    catch {gusset chain check $path -cells $cells} message
    return $message
}

# Return "pass", or a sorted list of {LINE RULE} with one item for each
# violation of PATH. Any other message comes back whole, so that a reading
# error shows up in the test output.
proc outcome {path {cells tests/cases/chain/cells}} {
    if {![catch {gusset chain check $path -cells $cells} message]} {
        if {[string match "gusset chain check: $path: no violations*" $message]} {
            return pass
        }
        return $message
    }
    set found {}
    foreach line [split $message \n] {
        if {[string first "$path:" $line] != 0} continue
        set rest [string range $line [string length "$path:"] end]
        if {[regexp {^([0-9]+): (rule [^:]+):} $rest -> number rule]} {
            lappend found [list $number $rule]
        }
    }
    if {![llength $found]} {
        return $message
    }
    return [lsort -unique $found]
}

# The expected outcome of a case: pairs of instance name and rule.
proc at {name args} {
    set path [file join $::cases $name]
    set found {}
    foreach {instance rule} $args {
        lappend found [list [lineof $path " $instance ("] $rule]
    }
    return [lsort -unique $found]
}

# "ok" if MESSAGE begins with PATH:LINE and holds TEXT, else MESSAGE
proc names {message path line text} {
    if {[string first "$path:$line: " $message] == 0 && [string first $text $message] >= 0} {
        return ok
    }
    return $message
}

proc read_error {name} {
    set path [file join $::cases $name]
    if {![catch {gusset chain check $path -cells $::test_cells} message]} {
        return "no error"
    }
    return $message
}

# Table 1, chain input row

test chain-1.1 {chain input into n-dynamic, dynamic into latch with no inverter: pass} {
    outcome $cases/input_ndyn.v
} pass

test chain-1.2 {chain input through one inverter into n-dynamic: pass} {
    outcome $cases/input_inv_ndyn.v
} pass

test chain-1.3 {chain input into p-dynamic: pass} {
    outcome $cases/input_pdyn.v
} pass

test chain-1.4 {constant into n-dynamic: pass} {
    outcome $cases/constant_ndyn.v
} pass

test chain-1.5 {static-nonmonotonic cell between chain input and latch: pass} {
    outcome $cases/input_xor_latch.v
} pass

# Table 1, latch output row

test chain-1.6 {n-latch into n-latch through one inverter, with a good pair before it: pass} {
    outcome $cases/latch_latch_odd.v
} pass

test chain-1.7 {n-latch into n-dynamic is not possible} {
    outcome $cases/nlatch_ndyn.v
} [at nlatch_ndyn.v hold {rule table 1}]

test chain-1.8 {n-latch into n-dynamic through one inverter is not possible either} {
    outcome $cases/nlatch_inv_ndyn.v
} [at nlatch_inv_ndyn.v hold {rule table 1}]

test chain-1.9 {p-latch into p-dynamic is not possible} {
    outcome $cases/platch_pdyn.v
} [at platch_pdyn.v hold {rule table 1}]

test chain-1.10 {p-latch into n-dynamic starts the next chain: pass} {
    outcome $cases/platch_ndyn.v
} pass

test chain-1.11 {p-latch into n-dynamic through one inverter fails the even count} {
    outcome $cases/platch_inv_ndyn.v
} [at platch_inv_ndyn.v sample {rule table 1, parity}]

test chain-1.11.1 {p-latch into n-dynamic through a two-stage buffer: pass} {
    outcome $cases/platch_buf_ndyn.v
} pass

test chain-1.11.2 {p-latch into n-dynamic through an XOR fails the even count} {
    outcome $cases/platch_xor_ndyn.v
} [at platch_xor_ndyn.v sample {rule table 1, parity}]

test chain-1.12 {n-latch into p-dynamic starts the next chain: pass} {
    outcome $cases/nlatch_pdyn.v
} pass

# Table 1, n-dynamic output row

test chain-1.13 {n-dynamic into n-dynamic with no inverter fails the odd count} {
    outcome $cases/ndyn_ndyn_0.v
} [at ndyn_ndyn_0.v dyn1 {rule table 1, parity}]

test chain-1.14 {n-dynamic into n-dynamic through one inverter: pass} {
    outcome $cases/ndyn_ndyn_1.v
} pass

test chain-1.15 {n-dynamic into n-dynamic through two inverters fails the odd count} {
    outcome $cases/ndyn_ndyn_2.v
} [at ndyn_ndyn_2.v dyn1 {rule table 1, parity}]

test chain-1.16 {n-dynamic into n-dynamic through a two-stage buffer fails the odd count} {
    outcome $cases/ndyn_ndyn_buf.v
} [at ndyn_ndyn_buf.v dyn1 {rule table 1, parity}]

test chain-1.17 {n-dynamic into n-dynamic through a buffer and an inverter (three): pass} {
    outcome $cases/ndyn_ndyn_3.v
} pass

# The n-dynamic stage's branch into the p-block is a chain of its own, with no latch.
test chain-1.18 {n-dynamic into p-dynamic is not possible} {
    outcome $cases/ndyn_pdyn.v
} [at ndyn_pdyn.v dyn {rule table 1} dyn {rule configuration}]

test chain-1.19 {n-dynamic into p-dynamic through one inverter is not possible either} {
    outcome $cases/ndyn_inv_pdyn.v
} [at ndyn_inv_pdyn.v dyn {rule table 1} dyn {rule configuration}]

test chain-1.20 {n-dynamic into n-latch through one inverter, with a latch pair after it: pass} {
    outcome $cases/ndyn_odd_latch.v
} pass

# Table 1, p-dynamic output row

test chain-1.21 {p-dynamic into p-dynamic with no inverter fails the odd count} {
    outcome $cases/pdyn_pdyn_0.v
} [at pdyn_pdyn_0.v dyn1 {rule table 1, parity}]

test chain-1.22 {p-dynamic into p-dynamic through one inverter: pass} {
    outcome $cases/pdyn_pdyn_1.v
} pass

test chain-1.23 {p-dynamic into p-dynamic through two inverters fails the odd count} {
    outcome $cases/pdyn_pdyn_2.v
} [at pdyn_pdyn_2.v dyn1 {rule table 1, parity}]

test chain-1.24 {p-dynamic into n-dynamic is not possible} {
    outcome $cases/pdyn_ndyn.v
} [at pdyn_ndyn.v dyn {rule table 1} dyn {rule configuration}]

# no single parity where one is needed

test chain-1.25 {a static-nonmonotonic cell between two n-dynamic blocks fails the parity} {
    set path $cases/ndyn_xor_ndyn.v
    list [outcome $path] [string match *static-nonmonotonic* [check_message $path]]
} [list [at ndyn_xor_ndyn.v dyn1 {rule table 1, parity}] 1]

test chain-1.26 {paths of both parities between two n-dynamic blocks fail the parity} {
    set path $cases/ndyn_mixed_ndyn.v
    list [outcome $path] [string match {*both parities*} [check_message $path]]
} [list [at ndyn_mixed_ndyn.v dyn1 {rule table 1, parity}] 1]

test chain-1.27 {a violation names the chain of stages and the instances with their lines} {
    set path $cases/ndyn_ndyn_0.v
    set message [check_message $path]
    set first [lineof $path " dyn1 ("]
    set second [lineof $path " dyn2 ("]
    list [string match "*chain dyn1/evaluate -> dyn2/evaluate;*" $message] \
        [string match "*instances: dyn1 (gs_t_ndyn, line $first), dyn2 (gs_t_ndyn, line $second)*" $message]
} {1 1}

# configuration

test chain-2.1 {n-dynamic into n-latch through one inverter fails the configuration parity} {
    outcome $cases/cfg_ndyn_nlatch_1.v
} [at cfg_ndyn_nlatch_1.v dyn {rule configuration, parity}]

test chain-2.2 {n-dynamic into n-latch through two inverters: pass} {
    outcome $cases/cfg_ndyn_nlatch_2.v
} pass

test chain-2.3 {p-dynamic into p-latch through one inverter fails the configuration parity} {
    outcome $cases/cfg_pdyn_platch_1.v
} [at cfg_pdyn_platch_1.v dyn {rule configuration, parity}]

test chain-2.4 {two adjacent n-latches: pass} {
    outcome $cases/cfg_latch_latch_0.v
} pass

test chain-2.5 {two adjacent p-latches: pass} {
    outcome $cases/cfg_platch_platch_0.v
} pass

test chain-2.6 {two n-latches with one inverter between them fail the configuration parity} {
    outcome $cases/cfg_latch_latch_1.v
} [at cfg_latch_latch_1.v hold1 {rule configuration, parity}]

test chain-2.7 {a chain of one n-dynamic block and no latch fails the configuration} {
    outcome $cases/cfg_no_latch.v
} [at cfg_no_latch.v dyn {rule configuration}]

test chain-2.8 {a chain of two n-dynamic blocks and no latch fails the configuration} {
    outcome $cases/cfg_no_latch_two_dyn.v
} [at cfg_no_latch_two_dyn.v dyn1 {rule configuration}]

test chain-2.9 {fo-data chain, a single latch as the last block: pass} {
    outcome $cases/cfg_fo.v
} pass

test chain-2.10 {a static-nonmonotonic cell between n-dynamic and n-latch fails the configuration parity} {
    set path $cases/cfg_ndyn_xor_latch.v
    list [outcome $path] [string match *static-nonmonotonic* [check_message $path]]
} [list [at cfg_ndyn_xor_latch.v dyn {rule configuration, parity}] 1]

test chain-2.11 {of two chains that share an n-dynamic block, the one with an odd count fails} {
    set path $cases/cfg_fanout.v
    list [outcome $path] [string match *hold2/hold* [check_message $path]]
} [list [at cfg_fanout.v dyn {rule configuration, parity}] 1]

test chain-2.11.1 {a branch from an n-dynamic block straight into a p-latch is a chain with no latch} {
    outcome $cases/cfg_dyn_branch.v
} [at cfg_dyn_branch.v dyn {rule configuration}]

test chain-2.12 {an n-latch followed by an n-dynamic block fails Table 1 and the configuration} {
    outcome $cases/cfg_latch_first.v
} [at cfg_latch_first.v hold {rule table 1} hold {rule configuration}]

# one clock

test chain-3.1 {a clock through a two-stage buffer: pass} {
    outcome $cases/clk_buffer.v
} pass

test chain-3.2 {a clock through two inverters: pass} {
    outcome $cases/clk_two_inverters.v
} pass

test chain-3.3 {an inverted clock fails} {
    outcome $cases/clk_inverted.v
} [at clk_inverted.v hold {rule clock}]

test chain-3.4 {two clock ports on two registers fail} {
    outcome $cases/clk_two_ports.v cells
} [at clk_two_ports.v ff2 {rule clock}]

test chain-3.5 {the clock port on the data pin of a register fails} {
    outcome $cases/clk_data_pin.v cells
} [at clk_data_pin.v ff2 {rule clock}]

test chain-3.6 {a buffered clock on the data pin of an inverter fails} {
    outcome $cases/clk_data_buffered.v
} [at clk_data_buffered.v leak {rule clock}]

test chain-3.7 {a clock through a NAND2 gate fails} {
    outcome $cases/clk_gated.v
} [at clk_gated.v hold {rule clock}]

test chain-3.8 {a clock pin tied to a constant fails} {
    outcome $cases/clk_constant.v
} [at clk_constant.v hold {rule clock}]

# loops

test chain-4.1 {a ring of static stages fails} {
    outcome $cases/loop_static.v
} [at loop_static.v ring1 {rule chain}]

test chain-4.2 {a ring of n-latches that no chain input reaches fails on each latch} {
    outcome $cases/loop_latch.v
} [at loop_latch.v hold1 {rule chain} hold2 {rule chain}]

test chain-4.3 {a ring of n-latches fed from a chain input fails} {
    outcome $cases/loop_latch_reached.v
} [at loop_latch_reached.v hold1 {rule chain}]

# thesis structures and the project block

test chain-5.1 {one TSPC register: pass} {
    outcome $cases/tspc_register.v cells
} pass

test chain-5.2 {two TSPC registers in series: pass} {
    outcome $cases/tspc_shift.v cells
} pass

test chain-5.3 {a TSPC register toggling through an XOR: pass} {
    outcome $cases/tspc_toggle.v cells
} pass

test chain-5.4 {NMOS-like p-latch into NMOS-like n-latch: pass} {
    outcome $cases/nmos_like_pair.v cells
} pass

test chain-5.5 {the prbs7_ser4 block: pass} {
    outcome blocks/prbs7_ser4.v cells
} pass

# Apply the planted parity fault to a copy of cells/.
test chain-5.6 {prbs7_ser4 with an inverter between Y and QB fails the parity on every register} {
    set copy build/test/chain/parity
    file delete -force $copy
    file mkdir $copy
    file copy cells $copy/cells
    exec patch -s -p1 -d $copy -i [file normalize tests/faults/parity.patch]
    set path blocks/prbs7_ser4.v
    set expected {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[regexp {^\s*gs_dfftspc_r_x1\s} $line]} {
            lappend expected [list $number {rule configuration, parity}]
        }
    }
    expr {[outcome $path $copy/cells] eq [lsort -unique $expected]}
} 1

# reading errors

test chain-6.1 {a cell outside gs_* fails naming the instance line and the cell} {
    names [read_error read_not_gs.v] $cases/read_not_gs.v [lineof $cases/read_not_gs.v " inv ("] inv_x1
} ok

test chain-6.2 {a cell with no netlist fails naming the instance line and the cell} {
    set path $cases/read_missing_cell.v
    names [read_error read_missing_cell.v] $path [lineof $path " inv ("] gs_t_nonesuch
} ok

test chain-6.3 {a Verilog syntax error fails naming its line} {
    set path $cases/read_syntax.v
    names [read_error read_syntax.v] $path [lineof $path " inv ("] "syntax error"
} ok

test chain-6.4 {an input pin connected to nothing fails naming the instance line and the pin} {
    set path $cases/read_empty_pin.v
    names [read_error read_empty_pin.v] $path [lineof $path " hold ("] "input A of hold"
} ok

test chain-6.5 {an input pin left out fails naming the instance line and the pin} {
    set path $cases/read_missing_pin.v
    names [read_error read_missing_pin.v] $path [lineof $path " hold ("] "input A of hold"
} ok

test chain-6.6 {a positional connection fails naming its line} {
    set path $cases/read_positional.v
    names [read_error read_positional.v] $path [lineof $path " inv ("] "by position"
} ok

# Name the instance's line first, then the cell's annotation line.
proc names_both {message block cell text} {
    set head "$block:[lineof $block {gs_t_}]: "
    set inner "$cell:[lineof $cell {*@ stage}]: "
    if {[string first $head $message] == 0 && [string first $inner $message] > 0
        && [string first $text $message] >= 0} {
        return ok
    }
    return $message
}

test chain-6.7 {a static stage annotated noninverting fails naming the instance and annotation lines} {
    names_both [read_error read_bad_static.v] $cases/read_bad_static.v \
        $test_cells/gs_t_inv_bad.spice static-inverting
} ok

test chain-6.8 {an n-dynamic stage annotated n-latch fails naming the instance and annotation lines} {
    names_both [read_error read_bad_dynamic.v] $cases/read_bad_dynamic.v \
        $test_cells/gs_t_ndyn_bad.spice n-dynamic
} ok

test chain-6.9 {an input on a net that nothing drives fails naming the instance line and the net} {
    set path $cases/read_undriven.v
    names [read_error read_undriven.v] $path [lineof $path " hold ("] floating
} ok

test chain-6.10 {fused fo-data chain outputs are not read: two drivers on one net fail} {
    set path $cases/read_fused_outputs.v
    names [read_error read_fused_outputs.v] $path [lineof $path " phold ("] "Q is driven by"
} ok

test chain-6.11 {an output port that nothing drives fails naming its declaration line} {
    set path $cases/read_undriven_output.v
    names [read_error read_undriven_output.v] $path [lineof $path "output R"] "output port R"
} ok

test chain-6.12 {usage errors} {
    lmap arguments {{check} {check tests/cases/chain/cfg_fo.v -cells} {check tests/cases/chain/cfg_fo.v -cell cells}} {
        catch {gusset chain {*}$arguments} message
        string match "gusset chain: usage:*" $message
    }
} {1 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
