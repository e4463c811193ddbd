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
lasts slew / 0.6. Delays are taken at 50 % of VDD. Inputs that are not measured move at a slew of
0.02 ns, 0.4 ns or more before the measured edge. Each ngspice run has one thread and its own
folder under `build/char/CELL/`, and a pool of `nproc` workers runs them.

| table | bench |
|---|---|
| delay, slew, energy | one run for each arc and side state sweeps 5 slews (0.01 to 0.3 ns) and 6 loads (1 to 32 fF); each transient moves the input one way and back |
| setup, hold | a bisection inside one ngspice run for each point of a 2 x 2 grid of data and clock slews (0.01 and 0.3 ns), to under 1 ps; a setup at each load of its table, a hold at the least load |
| pulse width | the same bisection on the clock's pulse, at both clock slews, at each load of its table and for each data move that the clock carries to the output |
| capacitance, input energy | the pin moves twice each way in every side state; the charge that its source delivers over VDD, and the supply energy of the edges that move no output |
| leakage | one operating point for each state, the output started at its level |

A setup point passes where the output crosses 50 % no later than 5 % after its delay with the
widest margin and ends within 20 % of VDD of its new rail. A hold point passes where the output
ends within 10 % of VDD of its own weakest steady level, and for a latch also moves no more than
10 % of VDD further than the clock's own coupling moves it. Both start with the output at the
other level, so that it switches on the edge. A pulse width passes where the output crosses 50 %
no later than 5 % after its delay with the widest pulse and ends within 10 % of VDD of its own
weakest steady level. A pulse as short as its own ramps is the least that the bench can try: at a
clock slew of 0.3 ns every cell still works there, so the tables give that floor (0.5 ns), and
`build/lib/CELL.txt` lists such points.

A latch's setup and pulse width grow with the load on its output, because the output is its storage
node: when the latch closes, Q stays where it has got to. The setups and pulse widths of every
clocked cell therefore have the output's load as a further axis (`related_output_pin`, with the
templates `constraint_load_template` and `width_load_template`), and OpenSTA reads the load on the
output's net there. A setup is taken at every load of the delay grid from the least, up to and with
`max_capacitance`: 1, 2, 4, 8 and 16 fF for the latches at tt, 1, 2, 4 and 8 fF at ss, and 1 to 32
fF for the register. The register's setup of a rising D with a slow clock is not linear in the load:
at ss with a 0.3 ns clock slew and a 0.01 ns data slew it rises from 1 to 4 fF and then falls faster
and faster, because Q's delay hardly pushes out until the data comes close to the edge. A pulse
width moves nearly in proportion to the load, so it is taken at every third load: 1, 8 and 16 fF for
the latches at tt, 1 and 8 fF at ss, and 1, 8 and 32 fF for the register. A pulse width is the
greatest over the data moves that the clock carries to the output, so the register's covers D rising
and D falling. A hold is taken at the least load, because a heavier load only slows the output's
response to a late data move.

Energies are those of the VDD and VNW supplies, less the static current of the state before the
edge up to the input's middle and of the state after it from there, and, for a rising output,
less the load's C VDD^2. A ratioed latch state draws tens of microamps, and its `leakage_power`
says so (72 uW for the n-latch with one input low at tt).

Leakage is the DC operating point of each state, as signoff's arcs check takes it, with each
output started at its level. A state whose point loses the output level is left out of the
Liberty and listed in `build/lib/CELL.txt`. A dynamic node that no network drives in a state
settles between the rails at DC, so the register's D&CLK&Q state reads 1.8 uW at tt, a current
that a running register does not draw while its nodes still hold.

An output's `max_capacitance` is the greatest load at which its slews stay within the greatest
input slew of the tables (0.3 ns): at tt 32 fF for the register and the gates and 16 fF for the
latches, and at ss 32 fF for the register and the multiplexer, 16 fF for the XOR and 8 fF for the
latches.

The Verilog model's specify delays are the tt table entries at index (n - 1) / 2 of each axis:
slew 0.05 ns and load 4 fF for delays, data and clock slew 0.01 ns for constraints, load 4 fF for
setups and load 8 fF for pulse widths.

OpenSTA leaves preset and clear arcs out of its timing unless `sta_preset_clear_arcs_enabled` is
set, so set it when a design uses the NMOS-like latches. No Liberty check stops an n-latch input
from falling while the latch holds (or a p-latch input from rising): the design must keep to the
rule of the cell's netlist.

## Figures

Figures from `lib/gusset_tt.lib` and `lib/gusset_ss.lib` (written by `make lib`), interpolated at
an input slew of 0.05 ns and a load of 4 fF for delays. The gusset constraints are taken at data
and clock slews of 0.01 ns, the first point of their grid, and at the least load of 1 fF, and the
kit's at 0.0186 ns, the first point of its own. The latches' setups and pulses are also given at
8 fF, a point of their load axis. The kit's figures are from its Liberty files
(`sg13g2_stdcell_typ_1p20V_25C.lib` and `sg13g2_stdcell_slow_1p08V_125C.lib`), which are not
characterised on an extracted netlist.

| figure (ps) | gs_dfftspc_r_x1 tt | sg13g2_dfrbp_1 tt | gs_dfftspc_r_x1 ss | sg13g2_dfrbp_1 ss |
|---|---|---|---|---|
| CLK to Q, rise | 97.0 | 213.0 | 146.2 | 323.4 |
| CLK to Q, fall | 119.3 | 194.4 | 181.2 | 298.9 |
| setup, D rise | 33.1 | 112.5 | 55.1 | 188.3 |
| setup, D fall | 54.2 | 114.9 | 83.2 | 183.4 |
| hold, D rise | 11.3 | -56.2 | 17.2 | -92.9 |
| hold, D fall | -26.8 | -31.8 | -39.5 | -46.5 |
| least CLK high pulse | 53.4 | 111.8 | 84.7 | 175.9 |
| least CLK low pulse | 68.7 | 131.1 | 105.4 | 214.4 |

| figure (ps) | tt | ss |
|---|---|---|
| gs_nlatch_nand2_x1, A to Q rise (preset) | 44.3 | 56.3 |
| gs_nlatch_nand2_x1, A to Q fall (CLK high) | 59.1 | 111.8 |
| gs_nlatch_nand2_x1, CLK rise to Q fall | 115.6 | 183.0 |
| gs_nlatch_nand2_x1, setup of A rising to CLK fall | 62.1 | 109.6 |
| gs_nlatch_nand2_x1, setup of A rising to CLK fall, 8 fF | 176.4 | 306.4 |
| gs_nlatch_nand2_x1, hold of A rising after CLK fall | -10.2 | -17.0 |
| gs_nlatch_nand2_x1, least CLK high pulse | 93.9 | 157.4 |
| gs_nlatch_nand2_x1, least CLK high pulse, 8 fF | 244.6 | 412.9 |
| gs_platch_nor2_x1, A to Q fall (clear) | 42.1 | 54.2 |
| gs_platch_nor2_x1, A to Q rise (CLK low) | 46.1 | 81.1 |
| gs_platch_nor2_x1, CLK fall to Q rise | 93.8 | 139.9 |
| gs_platch_nor2_x1, setup of A falling to CLK rise | 48.9 | 78.8 |
| gs_platch_nor2_x1, setup of A falling to CLK rise, 8 fF | 166.7 | 268.7 |
| gs_platch_nor2_x1, hold of A falling after CLK rise | -8.2 | -13.1 |
| gs_platch_nor2_x1, least CLK low pulse | 71.7 | 112.3 |
| gs_platch_nor2_x1, least CLK low pulse, 8 fF | 228.6 | 362.4 |
| sg13g2_dlhq_1, D to Q rise / fall | 199.0 / 177.2 | 303.3 / 269.5 |

The register's hold of a rising D is positive because its first stage pulls X down through an
unclocked NMOS while CLK is high: D must stay low until the n-dynamic stage has evaluated.

`make lib` characterises the five cells at both corners in 240 ngspice runs. At the commit that took
setups at every load, its characterisation step (`tclsh flow/lib.tcl`) took 391 s on 2 cores
(`taskset -c 0,1`), with a sign-off run on other cores of the machine.
