# Cell sizing

The first two cells are sized on their transistor netlists before any layout exists. Both use only
the kit's 1.2 V devices (sg13_lv_nmos and sg13_lv_pmos) at l = 0.13 um, written as the kit's CDL
writes them (`w`, `l`, `ng` and `m`, with `ng=1` everywhere). Every device stays a single finger:
no NMOS is wider than 1.2 um, no PMOS wider than 1.19 um, and an NMOS and a PMOS that share a
gate net add up to less than the 2.39 um that one column of the 5.04 um slice holds.

The figures below come from the schematic testbench on ngspice 45 with the kit in `$PDK_ROOT`.
You can repeat any of them with the command named above its table. Each run writes its decks and
logs to `build/bench/schematic/CELL_CORNER/`.

## gs_xor2_x1

The XOR is a NOR of the two inputs followed by an AOI21, which is the same ten-device structure as
the kit's sg13g2_xor2_1 with its own sizes. The AOI21 sees A and B both directly and through the
NOR, so its stage is annotated static-nonmonotonic.

| port | direction |
|---|---|
| A, B | input |
| Y | output |
| VDD, VSS | supply |
| VNW, VSUB | NWell and substrate guard nets (PMOS and NMOS bulk) |

| device | stage | gate | drain, source | w (um) | l (um) |
|---|---|---|---|---|---|
| MP1 | nor | A | NOR_PU, VDD | 1.00 | 0.13 |
| MP2 | nor | B | NOR_AB, NOR_PU | 1.00 | 0.13 |
| MN1 | nor | A | NOR_AB, VSS | 0.70 | 0.13 |
| MN2 | nor | B | NOR_AB, VSS | 0.70 | 0.13 |
| MP3 | aoi | A | Y_PU, VDD | 1.15 | 0.13 |
| MP4 | aoi | B | Y_PU, VDD | 1.15 | 0.13 |
| MP5 | aoi | NOR_AB | Y, Y_PU | 1.15 | 0.13 |
| MN3 | aoi | NOR_AB | Y, VSS | 0.70 | 0.13 |
| MN4 | aoi | A | Y, Y_PD | 0.70 | 0.13 |
| MN5 | aoi | B | Y_PD, VSS | 0.70 | 0.13 |

The columns pair devices of one stage with the same gate: MN1 with MP1 and MN2 with MP2 (1.70 um
each), MN4 with MP3, MN5 with MP4 and MN3 with MP5 (1.85 um each). Devices that share a diffusion
within one network have equal widths, so each network can be drawn as one unbroken strip. Each
input drives 3.55 um of gate width against 3.41 um in the kit's cell.

Delays are taken from the input crossing VDD/2 to Y crossing VDD/2, with 50 ps input ramps and
10 fF on Y (about a fan-out of four). The kit's sg13g2_xor2_1 runs in the same deck with the same
inputs and its own 10 fF load.

    tclsh bench/schematic.tcl gs_xor2_x1 tt
    tclsh bench/schematic.tcl gs_xor2_x1 ss

| arc | tt (ps) | tt kit (ps) | ss (ps) | ss kit (ps) |
|---|---|---|---|---|
| A rise, B=0, Y rise | 125.7 | 129.3 | 192.4 | 199.1 |
| B rise, A=1, Y fall | 90.3 | 81.4 | 142.4 | 127.9 |
| A fall, B=1, Y rise | 101.9 | 113.7 | 154.2 | 172.5 |
| B fall, A=0, Y fall | 116.4 | 110.2 | 180.2 | 170.0 |
| B rise, A=0, Y rise | 116.2 | 127.2 | 177.6 | 194.6 |
| A rise, B=1, Y fall | 86.0 | 85.8 | 135.7 | 134.7 |
| B fall, A=1, Y rise | 110.6 | 105.8 | 167.9 | 160.8 |
| A fall, B=0, Y fall | 123.4 | 118.4 | 190.4 | 181.9 |
| worst | 125.7 | 129.3 | 192.4 | 199.1 |

All nine input states settle within 10 % of the rail at both corners. The slowest arcs go through
the NOR, and the NOR PMOS and NMOS widths were traded against each other to keep the worst arc at
or below the kit's.

## gs_dfftspc_r_x1

The register is the conventional rising-edge TSPC register of 'Development of a Cell Library for
High-Speed Digital CMOS Circuits' (section 'Rising-edge conventional D flip-flop', with the blocks
described in section 'Registers'), resized for SG13G2 at 1.2 V. The thesis sized it for a 3 V supply
and a longer gate length, so none of its widths carry over. A p-latch samples D while CLK is low, an n-dynamic stage
precharges Y while CLK is low and evaluates on the rising edge, and an n-latch passes Y to QB while
CLK is high. The thesis's register ends at QB, which holds the inverse of D. A static inverter is
added after QB, so Q equals D and never floats.

| port | direction |
|---|---|
| D | input |
| CLK | clock |
| Q | output, static |
| VDD, VSS | supply |
| VNW, VSUB | NWell and substrate guard nets (PMOS and NMOS bulk) |

| stage | kind | output | dynamic |
|---|---|---|---|
| sample | p-latch | X | yes |
| evaluate | n-dynamic | Y | yes |
| hold | n-latch | QB | yes |
| drive | static-inverting | Q | no |

| device | stage | gate | drain, source | w (um) | l (um) |
|---|---|---|---|---|---|
| MP1 | sample | D | X_PU, VDD | 1.15 | 0.13 |
| MP2 | sample | CLK | X, X_PU | 1.15 | 0.13 |
| MN1 | sample | D | X, VSS | 0.45 | 0.13 |
| MP3 | evaluate | CLK | Y, VDD | 0.60 | 0.13 |
| MN2 | evaluate | X | Y, Y_PD | 1.10 | 0.13 |
| MN3 | evaluate | CLK | Y_PD, VSS | 1.10 | 0.13 |
| MP4 | hold | Y | QB, VDD | 1.15 | 0.13 |
| MN4 | hold | CLK | QB, QB_PD | 0.80 | 0.13 |
| MN5 | hold | Y | QB_PD, VSS | 0.80 | 0.13 |
| MP5 | drive | QB | Q, VDD | 1.10 | 0.13 |
| MN6 | drive | QB | Q, VSS | 0.74 | 0.13 |

The intended columns are MN1 with MP1 (D, 1.60 um), MN3 with MP3 (CLK, 1.70 um), MN5 with MP4
(Y, 1.95 um) and MN6 with MP5 (QB, 1.84 um). MP2, MN2 and MN4 have no partner of the same gate in
their own stage. If MP2 shares a clock column with either clocked NMOS, the worst sum is 2.25 um
(MP2 with MN3). The devices of each series stack have equal widths, for the same reason as in the
XOR.

The two series PMOS of the p-latch are as wide as any device in the cell, because X rising through
them limits the setup time for a falling D. The evaluate stack is wide so that Y falls well before the n-latch
stack has pulled QB far, which keeps the usual TSPC output glitch small. The clocked NMOS sits at
the foot of the evaluate stack and at the top of the hold stack. Both other orders were simulated
on an earlier sizing. Swapping the evaluate stack shortened the falling clock-to-Q but lengthened
both setup times, and swapping the hold stack lengthened the rising clock-to-Q.

### Testbench conditions

CLK is a square wave whose rise and fall times are 10 % of the period. Q carries 5 fF. In the
sequence run D takes the values 1 1 0 0 1 0 1 1 0, changing in the middle of each low phase with a
ramp of 10 % of the period, and Q is sampled at 90 % of the period after each rising edge. The
kit's sg13g2_dfrbp_1 (RESET_B high, 5 fF on Q) runs in the same deck on the same D and CLK.

| check | rule |
|---|---|
| logic | Q within 10 % of the rail after every rising edge |
| clock-to-Q | CLK crossing VDD/2 to Q crossing VDD/2, worst edge of each direction |
| glitch | Q moves less than 25 % of VDD on edges where it holds its value |
| setup | smallest D-to-CLK time (both at VDD/2, D with a 50 ps ramp) at which Q takes the new value with a clock-to-Q at most 10 % above its value when D changes a quarter period before the edge |
| maximum clock | highest clock at which the sequence run passes, D still changing mid-low-phase |

The setup search starts from a quarter period before the edge (must pass) and a tenth of a period
after it (must fail) and bisects for seven steps, which resolves 2.7 ps at tt and 5.5 ps at ss. The
maximum clock search runs at tt only. It simulates 1 GHz (must pass) and 20 GHz (must fail) first
and then bisects for eight steps, which resolves 0.074 GHz.

### Results

    tclsh bench/schematic.tcl gs_dfftspc_r_x1 tt
    tclsh bench/schematic.tcl gs_dfftspc_r_x1 ss

| figure | tt, 1 GHz | tt kit | ss, 0.5 GHz | ss kit |
|---|---|---|---|---|
| Q right after each rising edge | 9 of 9 | 9 of 9 | 9 of 9 | 9 of 9 |
| clock-to-Q, Q rising (ps) | 84.5 | 213.0 | 146.4 | 349.0 |
| clock-to-Q, Q falling (ps) | 114.9 | 191.0 | 195.3 | 318.9 |
| Q glitch on held edges (% VDD) | 2.3 | | 2.2 | |
| setup, D rising (ps) | -1.6 | | -14.1 | |
| setup, D falling (ps) | 72.3 | | 117.2 | |
| maximum clock (GHz) | 6.49 | | not run | |

The kit's clock-to-Q includes its internal clock inverters, which see the same slow clock ramp
(100 ps at tt, 200 ps at ss). A negative setup for a rising D is expected, because the p-latch
NMOS can still pull X low just after the edge. At the maximum clock the register fails first on a
falling D, which has only a quarter period to raise X through the two series PMOS.

The bench also accepts the ff corner (mos_ff, 1.32 V, 125 C, 1 GHz). Both cells pass there, with a
worst XOR delay of 91.1 ps (kit 94.6 ps) and a register clock-to-Q of 63.0 ps rising and 80.6 ps
falling (kit 150.0 ps and 142.8 ps).

## Running the testbench

    tclsh bench/schematic.tcl CELL CORNER

CELL is gs_xor2_x1 or gs_dfftspc_r_x1 and CORNER is tt (mos_tt, 1.2 V, 25 C), ss (mos_ss, 1.08 V,
125 C) or ff (mos_ff, 1.32 V, 125 C). The script reads cells/CELL.spice, rejects a line that is not
a comment, the .subckt line, an M device or .ends, and checks the port order, the bulk nets and the
width grid. The M devices are written into the deck as subckt calls, because the kit wraps its PSP
models in subckts of the same name.

Each ngspice run has its own folder with deck.sp, ngspice.log and ngspice.err. The deck loads the
kit's PSP models with `pre_osdi` lines from `$PDK_ROOT`, sets one thread, and runs with HOME
pointed at the run folder, so no personal .spiceinit is read. The script prints its progress and a
result table, and exits non-zero when ngspice fails or times out, a measure that the result needs is
missing, a logic check fails, or a search bound does not behave as required.
