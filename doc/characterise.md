# Characterisation

`gusset views CELL -lib tt,ss` characterises a cell in ngspice on the netlist that `signoff
extract` writes (`build/extracted/CELL.spice`) and writes one Liberty file for each corner of
`signoff/gusset.limits.toml`: tt (1.2 V, 25 C) and ss (1.08 V, 125 C). `make lib` runs it for
the five central cells, and `make liberty` copies `build/lib/gusset_*.lib` into `lib/`.

## How the cell is read

The characteriser reads the cell's logic from its transistor netlist, the same stages that the
Verilog model and the chain check use, and settles them at switch level. From that it finds:

| kind | how it is recognised | Liberty |
|---|---|---|
| combinational | no clock port | `function` of the inputs |
| latch | the output is a function of the data at one clock level and a state at the other | `latch` with `enable` and `data_in` |
| register | the output is set by one clock edge and held at both levels | `ff` with `clocked_on` and `next_state` |

A latch whose data force its output while it holds gets a `preset` (or `clear`) too. This is the
case of the NMOS-like latches: while CLK is low, a low input of `gs_nlatch_nand2_x1` still pulls
Q up through its PMOS, and while CLK is high a high input of `gs_platch_nor2_x1` still pulls Q
down. Their Liberty therefore reads `preset : "!B|!A"` and `clear : "B|A"`, which states what the
transistors do with any input sequence, and the preset or clear arc takes the slower of the
open and the holding state. The sign-off configuration also states their `precharge` and their
ratioed `levels`.

## Benches

Every input is a straight ramp between the rails, and a slew is the 20 % to 80 % time, so a ramp
lasts slew / 0.6. Delays are taken at 50 % of VDD. Each ngspice run has one thread and its own
folder under `build/char/CELL/`, and a pool of `nproc` workers runs them.

| table | bench |
|---|---|
| delay, slew, energy | one run for each arc and side state sweeps 5 slews (0.01 to 0.3 ns) and 6 loads (1 to 32 fF); each transient moves the input one way and back |
| setup, hold | a bisection inside one ngspice run for each point of a 2 x 2 grid of data and clock slews (0.01 and 0.3 ns), to under 1 ps |
| pulse width | the same bisection on the clock's pulse, at both clock slews |
| capacitance, input energy | the pin moves twice each way in every side state; the charge that its source delivers over VDD, and the supply energy of the edges that move no output |
| leakage | one operating point for each state, the output started at its level |

A setup point passes where the output crosses 50 % no later than 5 % after its delay with the
widest margin and ends within 20 % of VDD of its new rail. A hold point passes where the output
ends within 10 % of VDD of its own weakest steady level, and for a latch also moves no more than
10 % of VDD further than the clock's own coupling moves it. Both start with the output at the
other level, so that it switches on the edge.

Energies are those of the VDD and VNW supplies, less the static current over the window and,
for a rising output, less the load's C VDD^2. A ratioed latch state draws tens of microamps, and
its `leakage_power` says so (72 uW for the n-latch with one input low at tt).

The Verilog model's specify delays are the tt table entries at index (n - 1) / 2 of each axis:
slew 0.05 ns and load 4 fF for delays, data and clock slew 0.01 ns for constraints.

## Figures

Figures from `lib/gusset_tt.lib` and `lib/gusset_ss.lib`, interpolated at an input slew of 0.05
ns and a load of 4 fF for delays, and at data and clock slews of 0.0186 ns (the kit's first index)
for constraints. The kit's figures are from its own Liberty files
(`sg13g2_stdcell_typ_1p20V_25C.lib` and `sg13g2_stdcell_slow_1p08V_125C.lib`), which are not
characterised on an extracted netlist.

| figure (ps) | gs_dfftspc_r_x1 tt | sg13g2_dfrbp_1 tt | gs_dfftspc_r_x1 ss | sg13g2_dfrbp_1 ss |
|---|---|---|---|---|
| CLK to Q, rise | 97.0 | 213.0 | 146.2 | 323.4 |
| CLK to Q, fall | 119.3 | 194.4 | 181.2 | 298.9 |
| setup, D rise | 33.9 | 112.5 | 57.2 | 188.3 |
| setup, D fall | 58.4 | 114.9 | 88.8 | 183.4 |
| hold, D rise | 11.4 | -56.2 | 17.6 | -92.9 |
| hold, D fall | -29.2 | -31.8 | -43.6 | -46.5 |
| least CLK high pulse | 63.7 | 111.8 | 90.4 | 175.9 |
| least CLK low pulse | 81.5 | 131.1 | 117.1 | 214.4 |

| figure (ps) | tt | ss |
|---|---|---|
| gs_nlatch_nand2_x1, A to Q rise (preset) | 44.3 | 56.3 |
| gs_nlatch_nand2_x1, A to Q fall (CLK high) | 59.1 | 111.9 |
| gs_nlatch_nand2_x1, CLK rise to Q fall | 115.5 | 183.0 |
| gs_nlatch_nand2_x1, setup of A rising to CLK fall | 67.3 | 113.6 |
| gs_nlatch_nand2_x1, hold of A rising after CLK fall | -10.1 | -17.6 |
| gs_platch_nor2_x1, A to Q fall (clear) | 42.1 | 54.2 |
| gs_platch_nor2_x1, A to Q rise (CLK low) | 46.1 | 81.1 |
| gs_platch_nor2_x1, CLK fall to Q rise | 93.8 | 139.9 |
| gs_platch_nor2_x1, setup of A falling to CLK rise | 54.2 | 83.0 |
| gs_platch_nor2_x1, hold of A falling after CLK rise | -6.9 | -12.4 |
| sg13g2_dlhq_1, D to Q rise / fall | 199.0 / 177.2 | 303.3 / 269.5 |

The register's hold of a rising D is positive because its first stage pulls X down through an
unclocked NMOS while CLK is high: D must stay low until the n-dynamic stage has evaluated.

Characterising the five cells at both corners took 279 s on 2 cores (`taskset -c 0,1`, `tclsh
flow/lib.tcl`, 166 ngspice runs, of which the register's took 99 s).
