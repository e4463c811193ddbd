# gusset-slice

gusset synthesises pitch-matched E-TSPC bit slices for IHP SG13G2 from transistor netlists. It is
a Tcl package that you load into Magic with the kit's tech file, and every dimension it draws comes
from a rule value that it reads from the kit.

## Set-up

You need the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Magic, KLayout with its Python module in
`$PYTHON_EXE`, ngspice, Icarus Verilog, OpenROAD, Tcl 8.6 with tcllib, and the sign-off command `signoff`. The project's
sign-off is `signoff run signoff/gusset.toml`, and only a last line of `SIGNOFF PASS` is signed off.
A last line of `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`.

Two commands do everything on a fresh machine:

```
make         # builds the template's cells, the routed block prbs7_ser4 and the Liberty at tt and ss into build/
make test    # chain check, pin access, divider testbench, block coupling, unit tests, the template check and the synth cases, then sign-off
```

The LEF files in `lef/`, the cell models `cells/*.v` and the libraries `lib/gusset_tt.lib` and
`lib/gusset_ss.lib` are committed and must equal the rebuilt ones (signoff `rebuilt`, which allows
Liberty figures 1 % or 0.5 ps apart). After a change that moves a cell, `make lef` copies the
rebuilt abstracts into `lef/`. After a change to a netlist or a layout, `make liberty` copies the
rebuilt libraries into `lib/`, and then `make verilog` copies the rebuilt models, whose specify
delays come from `lib/gusset_tt.lib`, into `cells/`.

`.ci/run` installs the Debian packages that the project uses (`tcl`, `tcllib`, `iverilog`) and then
runs both.

## Using the package

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
% lappend auto_path tcl
% package require gusset
% gusset rules load $env(PDK_ROOT)/ihp-sg13g2
% gusset template slice -pitch 5.04 -site 0.48 -guard m2track
% gusset synth gs_dfftspc_r_x1 cells/gs_dfftspc_r_x1.spice
% gusset views gs_dfftspc_r_x1 -lef -verilog
% gusset chain check blocks/prbs7_ser4.v
% gusset tile prbs7_ser4 -slices 7
```

The package also loads into plain `tclsh`, which is enough for the chain check, the Verilog
models and tiling (`make chain` runs `tclsh flow/chain.tcl blocks/prbs7_ser4.v`, and `make block`
runs `tclsh flow/block.tcl prbs7_ser4 -slices 7`).

| command | what it does |
|---|---|
| `gusset rules load KIT` | reads the kit's KLayout rule values and Magic's nominal coupling coefficients, checks them and keeps them |
| `gusset rule NAME` | returns one rule value, by the deck's name (`M1_b`, `Act_b`) |
| `gusset template slice -pitch P -site S -guard m2track` | computes the slice bands from the rules and writes `template/slice.tcl` |
| `gusset synth CELL NETLIST` | places and routes the cell and writes `build/mag`, `build/gds` and `build/reports/CELL.txt` (`doc/synth.md`) |
| `gusset views CELL -lef` | writes `build/lef/CELL.lef` from the saved cell with Magic's `lef write` |
| `gusset views CELL -verilog ?-netlist FILE?` | writes the functional model `build/verilog/CELL.v`, stage by stage from the transistor netlist, with specify delays from `lib/gusset_tt.lib` |
| `gusset views CELL -lib tt,ss` | characterises the cell on `build/extracted/CELL.spice` at the corners of `signoff/gusset.limits.toml` and writes `build/lib/gusset_tt.lib` and `build/lib/gusset_ss.lib` from every cell characterised so far (`doc/characterise.md`) |
| `gusset views -site` | writes the site `build/lef/gs_site.lef` from the template |
| `gusset chain check VERILOG ?-cells DIR?` | checks the thesis's E-TSPC data-chain rules on a block netlist of gs_* cells (`doc/chain.md`) |
| `gusset tile BLOCK -slices N` | places the block's slices in rows, draws the straps, routes it with OpenROAD and streams `build/block/BLOCK.gds` with KLayout (`doc/block.md`); `-floorplan` stops before routing |

`make lib` runs `signoff extract` on the cells and then `tclsh flow/lib.tcl`, which calls `gusset
views CELL -lib tt,ss` for each cell. The characteriser is the project's own (`characterise/`, Tcl
driving ngspice): lctime is not served by the package registry here, and CharLib needs a PySpice
fork from outside it. Each ngspice run has one thread and its own folder under `build/char/`, a
pool of `nproc` workers runs them, and every deck loads the kit's OSDI models itself, so no
`.spiceinit` in HOME is read. `GUSSET_WORKERS=N` sets the pool's size.

The cell report gives the area and, for each dynamic node, the clock distance `d_clk` and the
disturbance that the routed clock couples onto the node, as a share of VDD. A dynamic output that
drives no gate inside the cell must state its least external load in the netlist
(`*@ load Q 1.0f`), which is counted in the node's capacitance.

Every port label covers its pin pad, rail or guard track, so the GDS carries pin shapes (Metal1
8/2, Metal2 10/2). Inner dynamic nodes are labelled too, without a pin shape, so that you can probe
them. A LEF pin holds the whole net of its port (Magic's `lef write`), so the CLK pin of a clocked
cell carries the Metal2 clock track that the slice's strap joins, and all other metal is an
obstruction. A pin holds only shapes on routing layers; gate poly is an obstruction. Every signal
pin keeps an access point for a router (`doc/routing.md`), and `make pin-access` runs OpenROAD's
pin access on each built cell.

## Cells

| cell | function | area (um2) | nearest kit cell (um2) |
|---|---|---|---|
| gs_dfftspc_r_x1 | rising-edge TSPC register with a static output | 31.45 | sg13g2_dfrbp_1 (52.6) |
| gs_nlatch_nand2_x1 | NMOS-like n-latch, Q = NAND(A, B) while CLK is high | 12.10 | sg13g2_nand2_1 and sg13g2_dlhq_1 (38.1) |
| gs_platch_nor2_x1 | NMOS-like p-latch, Q = NOR(A, B) while CLK is low | 12.10 | sg13g2_nor2_1 and sg13g2_dllrq_1, which has a reset (36.3) |
| gs_mux2_x1 | 2:1 multiplexer | 29.03 | sg13g2_mux2_1 (18.1) |
| gs_xor2_x1 | 2-input XOR | 21.77 | sg13g2_xor2_1 (14.5) |

The areas come from the cell reports of `make`. The netlists are sized with the schematic testbench
`tclsh bench/schematic.tcl CELL tt|ss|ff|fs|sf` (see `doc/cells/sizing.md`).

## Repository

| path | contents |
|---|---|
| tcl/gusset/ | the package |
| characterise/ | the characteriser behind `gusset views -lib`: the cells' logic at switch level, the benches, the ngspice pool and the Liberty writer |
| lib/ | the committed Liberty at tt and ss (generated by `gusset views -lib`) |
| checks/ | the template checker (`checks/template_check.py`, KLayout Python), the pin access check (`checks/pin_access.tcl`, OpenROAD Tcl) and the routed block's clock coupling check (`checks/coupling.tcl`), all run by `make test` |
| cells/ | sized transistor netlists with their E-TSPC annotations, and their Verilog models (generated by `gusset views -verilog`) |
| blocks/ | the prbs7_ser4 netlist and slice plan (`doc/block.md`) |
| template/slice.tcl | the recorded slice template (written by `gusset template slice`) |
| flow/ | the sessions that `make` runs: Magic for the cells, tclsh for the block and the Liberty, with the block's OpenROAD script and KLayout streaming (`doc/routing.md`) |
| bench/ | the schematic testbench of each cell, the testbench of the block's divider (`tclsh bench/divider.tcl tt\|ss`), and the constraint testbench (`tclsh bench/constraints.tcl tt\|ss`), which simulates the latches' setups and pulses again at three loads, the register's pulse at two and its setup of a rising D with a slow clock at four, and compares them with the Liberty |
| lef/ | the committed LEF of every cell and the site (generated by `gusset views`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list, and the configuration of the synth cases (`synth_cases.toml`) |
| tests/ | unit tests, the block's behavioural testbench (`tests/block/`), test inputs (`tests/cases/`, with the synth topology cases in `tests/cases/synth/`) and the planted faults (`tests/faults/`) |
| doc/ | the design review table and the datasheets |
