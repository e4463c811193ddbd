# Cell sizing

The first two cells are sized on their transistor netlists before any layout exists. Both use only
the kit's 1.2 V devices (sg13_lv_nmos and sg13_lv_pmos) at l = 0.13 um, written as the kit's CDL
writes them (`w`, `l`, `ng` and `m`, with `ng=1` everywhere). Every device stays a single finger.
The slice template gives the NMOS 1.02 um and the PMOS 1.54 um of height, but wide devices leave
little room for the gate contacts, pins and wiring between them, so the register keeps its NMOS at
0.8 um and its PMOS at 1.0 um or less.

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
| MP1 | sample | D | X_PU, VDD | 1.00 | 0.13 |
| MP2 | sample | CLK | X, X_PU | 1.00 | 0.13 |
| MN1 | sample | D | X, VSS | 0.45 | 0.13 |
| MP3 | evaluate | CLK | Y, VDD | 0.60 | 0.13 |
| MN2 | evaluate | X | Y, Y_PD | 0.80 | 0.13 |
| MN3 | evaluate | CLK | Y_PD, VSS | 0.80 | 0.13 |
| MP4 | hold | Y | QB, VDD | 0.90 | 0.13 |
| MN4 | hold | CLK | QB, QB_PD | 0.60 | 0.13 |
| MN5 | hold | Y | QB_PD, VSS | 0.60 | 0.13 |
| MP5 | drive | QB | Q, VDD | 1.00 | 0.13 |
| MN6 | drive | QB | Q, VSS | 0.70 | 0.13 |

The devices of each series stack have equal widths, so that each stack can be drawn as one strip.
The two series PMOS of the p-latch are the widest devices of the sample stage, because X rising
through them limits the setup time for a falling D. The evaluate stack is wider than the hold
stack, so that Y falls well before the n-latch stack has pulled QB far, which keeps the usual TSPC
output glitch small. The clocked NMOS sits at the foot of the evaluate stack and at the top of the
hold stack. Both other orders were simulated on an earlier, wider sizing. Swapping the evaluate
stack shortened the falling clock-to-Q but lengthened both setup times, and swapping the hold stack
lengthened the rising clock-to-Q. The earlier sizing (evaluate stack 1.10 um, p-latch PMOS 1.15 um)
was about 8 % faster, but it left no free pin track between the NMOS and PMOS rows.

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
| clock-to-Q, Q rising (ps) | 91.9 | 213.0 | 159.1 | 349.0 |
| clock-to-Q, Q falling (ps) | 119.2 | 191.0 | 202.9 | 318.9 |
| Q glitch on held edges (% VDD) | 1.9 | | 1.8 | |
| setup, D rising (ps) | -4.3 | | -19.5 | |
| setup, D falling (ps) | 69.5 | | 117.2 | |
| maximum clock (GHz) | 6.42 | | not run | |

The kit's clock-to-Q includes its internal clock inverters, which see the same slow clock ramp
(100 ps at tt, 200 ps at ss). A negative setup for a rising D is expected, because the p-latch
NMOS can still pull X low just after the edge. At the maximum clock the register fails first on a
falling D, which has only a quarter period to raise X through the two series PMOS.

The bench also accepts the ff corner (mos_ff, 1.32 V, 125 C, 1 GHz). Both cells pass there. The
XOR's worst delay is 91.1 ps (kit 94.6 ps), and the register's clock-to-Q is 69.1 ps rising and
85.0 ps falling (kit 150.0 ps and 142.8 ps), with setup times of -1.6 ps (D rising) and 47.7 ps
(D falling).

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
result table, and exits non-zero when ngspice fails, a measure that the result needs is
missing, a logic check fails, or a search bound does not behave as required.
