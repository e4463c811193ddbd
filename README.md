# gusset-slice

gusset synthesises pitch-matched E-TSPC bit slices for IHP SG13G2 from transistor netlists. It is
a Tcl package that you load into Magic with the kit's tech file, and every dimension it draws comes
from a rule value that it reads from the kit.

## Set-up

You need the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Magic, KLayout with its Python module in
`$PYTHON_EXE`, ngspice, Tcl 8.6 with tcllib, and the sign-off command `signoff`. The project's
sign-off is `signoff run signoff/gusset.toml`, and only a last line of `SIGNOFF PASS` is signed off.
A last line of `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`.

Two commands do everything on a fresh machine:

```
make         # builds the template's cells into build/ (GDS, Magic views, LEF, reports)
make test    # unit tests, then the whole sign-off run
```

`.ci/run` installs the Debian packages that the project uses (`tcl`, `tcllib`) and then runs both.

## Using the package

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
% lappend auto_path tcl
% package require gusset
% gusset rules load $env(PDK_ROOT)/ihp-sg13g2
% gusset template slice -pitch 5.04 -site 0.48 -guard m2track
% gusset synth gs_dfftspc_r_x1 cells/gs_dfftspc_r_x1.spice
```

| command | what it does |
|---|---|
| `gusset rules load KIT` | reads the kit's KLayout rule values and Magic's nominal coupling coefficients, checks them and keeps them |
| `gusset rule NAME` | returns one rule value, by the deck's name (`M1_b`, `Act_b`) |
| `gusset template slice -pitch P -site S -guard m2track` | computes the slice bands from the rules and writes `template/slice.tcl` |
| `gusset synth CELL NETLIST` | places and routes the cell and writes `build/mag`, `build/gds`, `build/lef` and `build/reports/CELL.txt` |

The cell report gives the area and, for each dynamic node, the clock distance `d_clk` and the
disturbance that the routed clock couples onto the node, as a share of VDD.

## Cells

| cell | function | area (um2) | nearest kit cell (um2) |
|---|---|---|---|
| gs_xor2_x1 | 2-input XOR | 21.77 | sg13g2_xor2_1 (14.5) |
| gs_dfftspc_r_x1 | rising-edge TSPC register with a static output | 31.45 | sg13g2_dfrbp_1 (52.6) |

The areas come from the cell reports of `make`. The netlists are sized with the schematic testbench
`tclsh bench/schematic.tcl CELL tt|ss|ff|fs|sf` (see `doc/cells/sizing.md`).

## Repository

| path | contents |
|---|---|
| tcl/gusset/ | the package |
| cells/ | sized transistor netlists with their E-TSPC annotations |
| template/slice.tcl | the recorded slice template (written by `gusset template slice`) |
| flow/ | the Magic sessions that `make` runs |
| bench/ | the schematic testbench |
| lef/ | the site definition |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| doc/ | the design review table and the datasheets |
