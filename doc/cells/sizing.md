# Cell sizing

The cells are sized on their transistor netlists before any layout exists. They use only the kit's
1.2 V devices (sg13_lv_nmos and sg13_lv_pmos) at l = 0.13 um, written as the kit's CDL writes them
(`w`, `l`, `ng` and `m`, with `ng=1` and `m=1` everywhere). Every device stays a single finger. The
slice template's device bands allow NMOS widths from 0.30 to 0.96 um and PMOS widths from 0.30 to
1.44 um, on the 0.005 um grid. Wide devices leave little room for the gate contacts, pins and
wiring between them, so the register keeps its NMOS at 0.8 um and its PMOS at 1.0 um or less.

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
| input capacitance of D (fF) | 2.08 to 2.74 | | 1.95 to 2.58 | |

The kit's clock-to-Q includes its internal clock inverters, which see the same slow clock ramp
(100 ps at tt, 200 ps at ss). A negative setup for a rising D is expected, because the p-latch
NMOS can still pull X low just after the edge. At the maximum clock the register fails first on a
falling D, which has only a quarter period to raise X through the two series PMOS.

The bench also accepts the ff corner (mos_ff, 1.32 V, 125 C, 1 GHz). Both cells pass there. The
XOR's worst delay is 91.1 ps (kit 94.6 ps), and the register's clock-to-Q is 69.1 ps rising and
85.0 ps falling (kit 150.0 ps and 142.8 ps), with setup times of -1.6 ps (D rising) and 47.7 ps
(D falling). The input capacitance of D is given for each case under Input capacitance below.

## gs_nlatch_nand2_x1

The cell is the NMOS-like n-latch with two-input NAND logic of 'Development of a Cell Library for
High-Speed Digital CMOS Circuits' (section 'N-Latch NMOS-Like with two-input NAND logic'). The
thesis's section 'NMOS-like blocks' derives it from an n-latch by removing the NMOS data network.
Two parallel PMOS pull Q up when A or B is low, and a stack of two clocked NMOS pulls Q down while
CLK is high. The PMOS network must overpower the stack, so while CLK is high Q is NAND(A, B) with a
ratioed high level, and the cell draws a static current whenever an input is low. While CLK is low
the stack is off, and Q is either held high by a PMOS or left floating low. A floating low Q is lost
when an input falls, so A and B may only rise while CLK is low.

| port | direction |
|---|---|
| A, B | input, may only rise while CLK is low |
| CLK | clock, transparent while high |
| Q | output, dynamic |
| VDD, VSS | supply |
| VNW, VSUB | NWell and substrate guard nets (PMOS and NMOS bulk) |

| device | gate | drain, source | w (um) | l (um) |
|---|---|---|---|---|
| MP1 | A | Q, VDD | 1.35 | 0.13 |
| MP2 | B | Q, VDD | 1.35 | 0.13 |
| MN1 | CLK | Q, N1 | 0.30 | 0.13 |
| MN2 | CLK | N1, VSS | 0.30 | 0.13 |

The thesis weakens its clocked NMOS with a longer channel than the PMOS. Every device here has
l = 0.13 um, so the NMOS is weakened by width and by stacking instead. Both clocked NMOS are at
the narrowest width the template allows, which also keeps the clock load at 0.60 um of gate. A
single clocked NMOS of 0.30 um is too strong for even 1.44 um of PMOS to hold the high level
within 10 % of VDD. A stack of three would let the PMOS shrink and lower the static current, but it
adds clock load and slows the falling output, so the drafted stack of two is kept.

With the stack fixed, the PMOS width alone sets the ratioed level. The level is lowest where the
NMOS is fast and the PMOS slow, so the fs corner sets the width, and the testbench judges the level
at tt, ss, ff, fs and sf. 1.15 um met 0.9 VDD at tt, ss and ff but gave 0.890 VDD at fs, so the PMOS
was widened to 1.35 um, which gives 0.907 VDD there. The two PMOS have equal widths, so A and B
behave alike.

### Latch testbench

The p-latch is the exact dual of the n-latch, so both latches run the same tests with every level
inverted. The tests below are written for the n-latch. Q carries 5 fF and data inputs have 50 ps
ramps.

| check | rule |
|---|---|
| levels | CLK held high, the inputs stepped through all four states (1 ns each), Q read 20 ps before each step |
| output swing | the highest low level of Q and the lowest high level of Q, each within 10 % of VDD of its rail |
| static current | VDD supply current at the end of each ratioed state |
| data-to-Q | input crossing VDD/2 to Q crossing VDD/2, with CLK held high |
| CLK-to-Q | CLK crossing VDD/2 to Q crossing VDD/2 on the edge that opens the latch |
| hold | Q moves at most 10 % of VDD toward the other rail while CLK is low, with inputs moving only the allowed way |
| wrong way | an input falls while CLK is low and Q is low, and Q is reported as disturbed when it moves more than 10 % of VDD |
| input capacitance | charge drawn by the input's source over one swing and the following 1 ns, divided by VDD |

The clocked run uses the bench's clock of the corner (1 GHz at tt and ff, 0.5 GHz at ss), a square
wave with 10 % ramps. It lasts seven cycles, and each input change falls in the middle of a phase.
The latch holds a high Q while A rises, while B rises and while both rise, and it holds a floating
low Q with the inputs steady. Then A and, one cycle later, B fall while Q is low. A hold phase is
judged from the end of one clock ramp to the start of the next. A negative figure means that Q
stayed beyond its own rail for the whole phase, which is clock feedthrough on a floating node. The
bench fails if a wrong-way input does not disturb Q, because the test would then miss the hazard
it is there to show.

Only a falling Q has a CLK-to-Q delay. A low input pulls Q up whether CLK is high or low, so a
rising Q never waits for the clock.

### Results

    tclsh bench/schematic.tcl gs_nlatch_nand2_x1 CORNER

| figure | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| lowest high level of Q, one input low (VDD) | 0.923 | 0.935 | 0.925 | 0.907 | 0.939 |
| high level of Q, both inputs low (VDD) | 0.963 | 0.968 | 0.963 | 0.955 | 0.970 |
| highest low level of Q, both inputs high (VDD) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| static current, one input low (uA) | 60.3 | 31.6 | 83.2 | 66.3 | 54.2 |
| static current, both inputs low (uA) | 60.6 | 31.7 | 83.8 | 66.8 | 54.5 |
| data-to-Q, Q rising (ps) | 36.6 | 49.9 | 27.4 | 40.5 | 33.0 |
| data-to-Q, Q falling (ps) | 72.4 | 133.4 | 61.2 | 61.9 | 84.8 |
| CLK-to-Q, Q falling (ps) | 134.0 | 244.9 | 103.9 | 124.5 | 145.3 |
| hold of a high Q while inputs rise (% VDD) | 0.3 | 0.2 | 0.2 | 0.3 | 0.2 |
| hold of a floating low Q, inputs steady (% VDD) | -4.8 | -4.2 | -5.0 | -4.8 | -4.7 |
| low Q while an input falls, wrong way (% VDD) | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| least input capacitance of A or B (fF) | 1.87 | 1.76 | 2.01 | 1.83 | 1.92 |

The fs and sf corners run at 1.2 V and 25 C. Both inputs give the same figures. The ratioed level
meets 0.9 VDD at all five corners, with the least room at fs. A wrong-way input drives the held low
Q all the way to VDD before the phase ends, so the latch must never see one.

## gs_platch_nor2_x1

The cell is the NMOS-like p-latch with two-input NOR logic of 'Development of a Cell Library for
High-Speed Digital CMOS Circuits' (section 'P-Latch NMOS-Like with two-input NOR logic'), the dual
of the n-latch under the same section 'NMOS-like blocks'. The PMOS data network is removed. A
clocked PMOS pulls Q up while CLK is low and two parallel NMOS pull it down when A or B is high. The
NMOS network must overpower the PMOS, so while CLK is low Q is NOR(A, B) with a ratioed low level,
and the cell draws a static current whenever an input is high. While CLK is high, Q is either held
low by an NMOS or left floating high, so A and B may only fall while CLK is high.

| port | direction |
|---|---|
| A, B | input, may only fall while CLK is high |
| CLK | clock, transparent while low |
| Q | output, dynamic |
| VDD, VSS | supply |
| VNW, VSUB | NWell and substrate guard nets (PMOS and NMOS bulk) |

| device | gate | drain, source | w (um) | l (um) |
|---|---|---|---|---|
| MP1 | CLK | Q, VDD | 0.30 | 0.13 |
| MN1 | A | Q, VSS | 0.70 | 0.13 |
| MN2 | B | Q, VSS | 0.70 | 0.13 |

The clocked PMOS is at the narrowest width the template allows, which keeps both the clock load and
the NMOS width needed against it small. The ratioed low level is highest at ff, so ff sets the NMOS
width here, and 0.70 um is the narrowest width on a 0.05 um step that keeps about 1 % of VDD in hand
there. The clocked PMOS alone raises Q, so a rising Q is the slow edge of this cell.

At fs and sf (1.2 V, 25 C) the highest low level with one input high is 0.050 and 0.071 VDD, so
ff stays the corner that sets the width.

The tests are those of the latch testbench above with every level inverted. CLK is held low for
the level run, the latch holds a low Q while inputs fall, and the wrong-way inputs rise while Q is
high and CLK is high.

    tclsh bench/schematic.tcl gs_platch_nor2_x1 tt
    tclsh bench/schematic.tcl gs_platch_nor2_x1 ss
    tclsh bench/schematic.tcl gs_platch_nor2_x1 ff

| figure | tt | ss | ff |
|---|---|---|---|
| highest low level of Q, one input high (VDD) | 0.059 | 0.056 | 0.092 |
| low level of Q, both inputs high (VDD) | 0.028 | 0.027 | 0.044 |
| lowest high level of Q, both inputs low (VDD) | 1.000 | 1.000 | 1.000 |
| static current, one input high (uA) | 63.6 | 35.3 | 101.2 |
| static current, both inputs high (uA) | 64.1 | 35.5 | 102.4 |
| data-to-Q, Q rising (ps) | 58.2 | 99.6 | 38.8 |
| data-to-Q, Q falling (ps) | 34.2 | 48.1 | 28.5 |
| CLK-to-Q, Q rising (ps) | 108.6 | 191.6 | 76.7 |
| hold of a low Q while inputs fall (% VDD) | 0.1 | 0.1 | 0.2 |
| hold of a floating high Q, inputs steady (% VDD) | -2.6 | -2.3 | -2.3 |
| high Q while an input rises, wrong way (% VDD) | 100.0 | 100.0 | 100.0 |

## gs_mux2_x1

The multiplexer gives Y = S ? A1 : A0 with twelve devices. An inverter makes SB from S, an AOI22
forms the inverse of Y on YB, and an output inverter drives Y. The AOI22 sees S both directly and
through SB, so its stage is annotated static-nonmonotonic.

| port | direction |
|---|---|
| A0, A1 | input |
| S | input, selects A1 when high |
| Y | output |
| VDD, VSS | supply |
| VNW, VSUB | NWell and substrate guard nets (PMOS and NMOS bulk) |

| device | stage | gate | drain, source | w (um) | l (um) |
|---|---|---|---|---|---|
| MP1 | select | S | SB, VDD | 0.90 | 0.13 |
| MN1 | select | S | SB, VSS | 0.55 | 0.13 |
| MP2 | aoi | A0 | YB_PU, VDD | 1.20 | 0.13 |
| MP3 | aoi | SB | YB_PU, VDD | 1.20 | 0.13 |
| MP4 | aoi | A1 | YB, YB_PU | 1.20 | 0.13 |
| MP5 | aoi | S | YB, YB_PU | 1.20 | 0.13 |
| MN2 | aoi | A0 | YB, N0 | 0.70 | 0.13 |
| MN3 | aoi | SB | N0, VSS | 0.70 | 0.13 |
| MN4 | aoi | A1 | YB, N1 | 0.70 | 0.13 |
| MN5 | aoi | S | N1, VSS | 0.70 | 0.13 |
| MP6 | drive | YB | Y, VDD | 1.10 | 0.13 |
| MN6 | drive | YB | Y, VSS | 0.80 | 0.13 |

The devices of each AOI22 network have equal widths, so that each network can be drawn as one
strip. The slowest arcs from S go through the select inverter and then switch the AOI22, so the
inverter is sized up to drive the 1.90 um of gate on SB. The slowest arc from A0 is a falling A0
with A1 high and S low, in which YB rises through MP2 and MP5 alone and also charges N1 through
MN4. The AOI22 PMOS width was raised until that arc was no slower than the kit's at tt and ss.
Each of A0 and A1 drives 1.90 um of gate and S drives 3.35 um, against 1.74 um and 3.13 um in the
kit's sg13g2_mux2_1.

The delays are measured as for the XOR, with 50 ps input ramps and 10 fF on Y, and the kit's
sg13g2_mux2_1 runs in the same deck with the same inputs and its own 10 fF load. The inputs step
through 18 states, 1 ns each, changing one input at a time.

    tclsh bench/schematic.tcl gs_mux2_x1 tt
    tclsh bench/schematic.tcl gs_mux2_x1 ss

| arc | tt (ps) | tt kit (ps) | ss (ps) | ss kit (ps) |
|---|---|---|---|---|
| A0 rise, A1=0 S=0, Y rise | 131.8 | 110.4 | 207.5 | 172.0 |
| A0 fall, A1=0 S=0, Y fall | 112.9 | 134.7 | 173.3 | 209.7 |
| A0 rise, A1=1 S=0, Y rise | 132.9 | 107.1 | 210.0 | 166.7 |
| A0 fall, A1=1 S=0, Y fall | 135.7 | 137.4 | 209.0 | 212.9 |
| A1 rise, A0=0 S=1, Y rise | 106.3 | 110.1 | 166.1 | 171.5 |
| A1 fall, A0=0 S=1, Y fall | 94.4 | 134.6 | 145.0 | 209.7 |
| A1 rise, A0=1 S=1, Y rise | 113.7 | 107.2 | 178.0 | 166.9 |
| A1 fall, A0=1 S=1, Y fall | 122.6 | 137.5 | 189.5 | 213.2 |
| S rise, A0=0 A1=1, Y rise | 111.7 | 113.4 | 174.4 | 176.8 |
| S fall, A0=0 A1=1, Y fall | 112.3 | 143.0 | 173.5 | 220.8 |
| S rise, A0=1 A1=0, Y fall | 161.0 | 169.2 | 249.8 | 262.5 |
| S fall, A0=1 A1=0, Y rise | 162.4 | 145.4 | 254.0 | 225.8 |
| worst from A0 | 135.7 | 137.4 | 210.0 | 212.9 |
| worst from A1 | 122.6 | 137.5 | 189.5 | 213.2 |
| worst from S | 162.4 | 169.2 | 254.0 | 262.5 |

All 18 input states settle within 10 % of the rail at both corners, for the cell and the kit's.
The worst arc from each input is faster than the kit's at tt and ss, although single arcs, the
rising Y from A0 above all, are slower. At ff (`tclsh bench/schematic.tcl gs_mux2_x1 ff`) the cell
passes, but its worst arcs from A0 (104.6 ps) and S (125.1 ps) are slower than the kit's (97.8 ps
and 122.9 ps). From A1 it is faster (87.9 ps against 97.9 ps).

## Input capacitance

A latch output is a dynamic node, so its least external load is the smallest capacitance of any
input that it can drive. The bench measures the charge that an input's source delivers over one
rising and one falling swing, each followed by 1 ns to settle, and divides it by VDD. Each case has
its own copy of the cell with 5 fF on its output. The figures below come from the input
capacitance run of the latch and register tests:

    tclsh bench/schematic.tcl gs_nlatch_nand2_x1 CORNER
    tclsh bench/schematic.tcl gs_platch_nor2_x1 CORNER
    tclsh bench/schematic.tcl gs_dfftspc_r_x1 CORNER

| input | case | tt (fF) | ss (fF) | ff (fF) |
|---|---|---|---|---|
| A of gs_nlatch_nand2_x1 | CLK high, B high (Q moves) | 2.43 | 2.32 | 2.55 |
| A of gs_nlatch_nand2_x1 | CLK high, B low (Q stays high) | 1.94 | 1.82 | 2.06 |
| A of gs_nlatch_nand2_x1 | CLK low, B high (Q stays high) | 1.87 | 1.76 | 2.01 |
| A of gs_platch_nor2_x1 | CLK low, B low (Q moves) | 1.54 | 1.46 | 1.59 |
| A of gs_platch_nor2_x1 | CLK low, B high (Q stays low) | 1.19 | 1.11 | 1.26 |
| A of gs_platch_nor2_x1 | CLK high, B low (Q stays low) | 1.16 | 1.08 | 1.23 |
| D of gs_dfftspc_r_x1 | CLK low, rise and fall | 2.74 | 2.58 | 2.93 |
| D of gs_dfftspc_r_x1 | CLK high, rise | 2.33 | 2.22 | 2.56 |
| D of gs_dfftspc_r_x1 | CLK high, fall | 2.08 | 1.95 | 2.28 |

Input B of each latch measures the same as A. The rising and falling swings draw the same charge
wherever the cell returns to its starting state. The register with CLK high does not, because a
rising D discharges X, which then stays low while D falls again. The lowest figure at tt is 1.87 fF
for an n-latch input and 2.08 fF for D of the register, and ss gives the lowest figures of the
three corners.

As a bound on the method, the full gate oxide of the devices on A of the n-latch (1.35 x 0.13 um at
the model's 15.4 fF/um2) is 2.70 fF, and the bench reads 1.87 to 2.43 fF at tt, which is where a
gate that is partly depleted or off should lie. This bound is a hand figure, not a second
simulation.

The least of all is 1.08 fF, a p-latch input at ss with its clock high. Both latches therefore
state a least load of 1.0 fF on Q (`*@ load Q 1.0f`), and `gusset synth` counts it in the holding
capacitance of Q when it sizes the clock distance.

## Running the testbench

    tclsh bench/schematic.tcl CELL CORNER

CELL is gs_xor2_x1, gs_mux2_x1, gs_dfftspc_r_x1, gs_nlatch_nand2_x1 or gs_platch_nor2_x1, and
CORNER is tt (mos_tt, 1.2 V, 25 C), ss (mos_ss, 1.08 V, 125 C), ff (mos_ff, 1.32 V, 125 C), fs
(mos_fs, 1.2 V, 25 C) or sf (mos_sf, 1.2 V, 25 C). The
script reads cells/CELL.spice, rejects a line that is not a comment, the .subckt line, an M device
or .ends, and checks the port order and the bulk nets. It also rejects a device whose width is off
the 0.005 um grid or outside the template's band, whose length is not 0.13 um, or whose `ng` or `m`
is missing or not 1, and names the file, line and value. The M devices are written into the deck as
subckt calls, because the kit wraps its PSP models in subckts of the same name.

Each ngspice run has its own folder with deck.sp, ngspice.log and ngspice.err. The deck loads the
kit's PSP models with `pre_osdi` lines from `$PDK_ROOT`, sets one thread, and runs with HOME
pointed at the run folder, so no personal .spiceinit is read. The script prints its progress and a
result table, and exits non-zero when ngspice fails, a measure that the result needs is
missing, a logic, level or hold check fails, a wrong-way input leaves a latch undisturbed, or a
search bound does not behave as required. A delay that cannot be measured is reported as a failure,
never as a figure.
