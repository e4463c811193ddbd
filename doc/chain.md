# Chain check

`gusset chain check` reads a block netlist and the transistor netlists of its cells, splits every
cell into stages, and checks the E-TSPC composition rules of 'Development of a Cell Library for
High-Speed Digital CMOS Circuits', section 'E-TSPC technique' (its composition rules and Table 1).
It runs in plain tclsh and needs no layout.

## Running the check

Load the package and the design rules, then give the block netlist and, if the cells are not in
`cells/`, the folder that holds them:

    lappend auto_path [file join $root tcl]
    package require gusset
    gusset rules load [file join $env(PDK_ROOT) ihp-sg13g2]
    gusset chain check blocks/prbs7_ser4.v -cells cells

A clean block returns one line, for example
`gusset chain check: blocks/prbs7_ser4.v: no violations (103 instances, 331 stages, 88 data chains, 225 adjacent pairs)`.
Otherwise the command raises an error. Each violation is one line that starts with
`FILE:LINE: rule ...`, where LINE is the instance line of the block where the problem starts.
The line then names the chain of stages (`INSTANCE/STAGE` joined by ` -> `) and the instances with their
lines. A count line closes the message. A clock error, a loop of static stages and every reading
error stop the check at the first one found.

| rule words | meaning |
|---|---|
| `rule table 1` | a connection that Table 1 marks as not possible |
| `rule table 1, parity` | two dynamic blocks of one type without an odd count of inverting blocks between them, or a latch into a dynamic block of the other type without an even count |
| `rule configuration` | a data chain with no latch, or with its latch ahead of its dynamic block |
| `rule configuration, parity` | a data chain whose latch pairs all have an odd or undefined count between their blocks |
| `rule clock` | a clock pin that does not come from the one clock port through buffers, or a clock net on a data pin |
| `rule chain` | a loop of static stages, or a loop of blocks of one type |

## Inputs

The block netlist is structural Verilog with one module, input and output declarations, wires
and instances with named connections (`.PIN(NET)`). Constants `1'b0` and `1'b1` may drive inputs.
Supply pins need not be connected. Every instance must be a `gs_*` cell, and its netlist
must be `CELL.spice` in the cells folder.

A cell netlist holds one `.subckt` with the ports VDD, VSS, VNW and VSUB, and devices of the
models `sg13_lv_nmos` (bulk VSUB) and `sg13_lv_pmos` (bulk VNW). The annotations below must be
present:

| annotation | where |
|---|---|
| `*@ clock PORT` | every clocked cell |
| `*@ stage NAME KIND OUTPUT` | every stage of the cell |
| `*@ dynamic NET` | the output of every clocked stage |

## Stages and kinds

A stage is a group of devices joined by their channels. Its output is the one net of the group
that a gate or a port sees. The stage is evaluated at switch level over every combination of its
gate inputs, and its output is 1, 0 or floating. Where both networks conduct, the network without
the clock device wins, as in the ratioed NMOS-like latches.

| kind | clock low | clock high |
|---|---|---|
| n-dynamic | always 1 | 0 or floating |
| p-dynamic | 1 or floating | always 0 |
| n-latch | floating for some input | always driven |
| p-latch | always driven | floating for some input |

A stage without the clock must always be driven. It is static-inverting when every input inverts
it, static-noninverting when no input does, and static-nonmonotonic otherwise. It is also
static-nonmonotonic when a cell input, a clocked stage output or a nonmonotonic stage output
reaches it inside the cell by paths of both parities (the AOI stage of an XOR). A two-stage
buffer is therefore two inverting stages.

The derived kind must equal the annotated kind, or the check stops with an error at the
annotation line of the cell netlist.

## Blocks and adjacency

Clocked stages are blocks. n-latches and n-dynamic stages are n-blocks, and p-latches and
p-dynamic stages are p-blocks. Two blocks are adjacent when a path of static stages joins the
output of one to a data input of the other. The count of inverting blocks between them is the
parity of that path, counted stage by stage across cell boundaries. A static-nonmonotonic stage
on the path, or two paths of different parity, gives no single count. Block input ports and
constants are chain inputs.

A data chain is a path of adjacent blocks of one type. It starts at a block fed by a chain input
or by a block of the other type, and it ends at a block that feeds a block of the other type, a
block port, or no block of its own type. A block with fan-out starts several chains, and each of
them is checked on its own, so a dynamic block that feeds its latch and, on a branch, a block of
the other type fails on that branch.

## Rules

### Table 1

Table 1 of the thesis gives the count of inverting blocks needed between adjacent blocks. Every
adjacent pair is checked against it (n.r. means no restriction).

| from \ into | latch | n-dynamic | p-dynamic |
|---|---|---|---|
| chain input | n.r. | n.r. | n.r. |
| latch of the same type | n.r. | not possible | not possible |
| latch of the other type | n.r. | even | even |
| n-dynamic | n.r. | odd | not possible |
| p-dynamic | n.r. | not possible | odd |

The thesis lists one latch row. gusset applies it to latches of the same type only. A latch
of the other type starts the next data chain, which is how the TSPC register's p-latch drives its
n-dynamic stage. While that latch holds, its output can only move away from the level that makes
the dynamic block evaluate (a holding p-latch can only fall), so gusset asks for an even count
between them, and the register has none. Where a count is needed, a static-nonmonotonic block
fails the rule.

### Configuration

Every data chain must contain one of the following:

- a dynamic block followed by an adjacent latch, with an even count between them
- two adjacent latches with an even count between them
- a single latch as its last block, and no dynamic block (an fo-data chain)

A chain that contains none of these is reported as `rule configuration, parity` when it contains a
latch pair with the wrong count, and as `rule configuration` when it has no latch, or has its latch
ahead of its dynamic block. Note that the thesis lists only the first two configurations. The
third is accepted because the register's first p-latch, and each NMOS-like latch, forms a chain
of one latch.

### One clock

Every clock pin must trace back to the same block input port through stages with exactly one data
input, with an even count of inversions. A clock net (the port or any buffered copy) must not reach
a data pin. A clock through a gate with a second input, or tied to a constant, also fails.

### Loops

A loop of static stages, and a loop of blocks of one type, are both reported as `rule chain`. A
loop that passes through blocks of both types (the register in `tspc_toggle.v`) is allowed.

## Test cases

The cases are in `tests/cases/chain/`, and the tests in `tests/chain.test`. Cases with `gs_t_*`
cells use `tests/cases/chain/cells`. The register and NMOS-like latch cases use `cells/`.

| rule or entry | passing tests | failing tests |
|---|---|---|
| chain input into any block | chain-1.1 to chain-1.5 | |
| latch into latch | chain-1.6, chain-2.4, chain-2.5 | |
| same-type latch into dynamic | | chain-1.7, chain-1.8, chain-1.9, chain-2.12 |
| other-type latch into dynamic, even | chain-1.10, chain-1.11.1, chain-1.12 | chain-1.11 (1), chain-1.11.2 (XOR) |
| n-dynamic into n-dynamic, odd | chain-1.14 (1), chain-1.17 (3) | chain-1.13 (0), chain-1.15 (2), chain-1.16 (buffer) |
| p-dynamic into p-dynamic, odd | chain-1.22 (1) | chain-1.21 (0), chain-1.23 (2) |
| n-dynamic into p-dynamic, p-dynamic into n-dynamic | | chain-1.18, chain-1.19, chain-1.24 |
| a branch of a block into another type | | chain-2.11.1 |
| dynamic into latch | chain-1.1, chain-1.3, chain-1.20 | |
| no single parity where one is needed | | chain-1.25, chain-1.26, chain-2.10 |
| violation text | | chain-1.27 |
| configuration, dynamic and latch | chain-2.2 (2) | chain-2.1 (1), chain-2.3 (1), chain-2.11 |
| configuration, two latches | chain-2.4 (0), chain-2.5 (0) | chain-2.6 (1) |
| configuration, no latch | | chain-2.7, chain-2.8 |
| fo-data chain | chain-2.9, chain-5.4 | |
| one clock | chain-3.1, chain-3.2 | chain-3.3 to chain-3.8 |
| loops | chain-5.3 | chain-4.1, chain-4.2, chain-4.3 |
| TSPC register and the project block | chain-5.1, chain-5.2, chain-5.5 | chain-5.6 (inverter between Y and QB) |
| reading errors | | chain-6.1 to chain-6.11 |
| usage | | chain-6.12 |

## Rules left out

The following parts of the thesis are not checked:

- Data-precharged blocks (n-dp and p-dp) have no derived kind. A stage that floats without the
  clock is a reading error, so such a cell cannot be used.
- The composition diagram of section 'Clock policies' marks skew-safe connections, latches
  after which static gates may be inserted, and connections with a hold-time hazard. These
  depend on clock delays and hold time, which a netlist check cannot see.
- Fused outputs of an fo-n-data chain and an fo-p-data chain (section 'E-TSPC structures') are
  not read. Two drivers on one net stop the check (chain-6.10).
- fi-data chains and the fusion of their inputs are not distinguished. An input may feed chains
  of both types whether or not they contain dynamic blocks.
- The configuration is checked on adjacent pairs only, with the latch after its partner. A
  dynamic block and a latch that are further apart in the chain do not satisfy it.
