# Cell synthesis

`gusset synth CELL NETLIST` draws a cell from its transistor netlist on the slice template
(`template/slice.tcl`). It splits the devices into stages (channel-connected groups), finds a
diffusion path through each stage's NMOS and PMOS, lays the paths out on a column grid with
contacts on even columns and gates on odd ones, draws each transistor with the kit's generator,
and routes the nets on Metal1 and Metal2. Every dimension comes from the kit's rules, so a rule
file with other values gives another layout, never a violation.

## Devices and fingers

A device becomes one or more fingers, each drawn as its own transistor, and the fingers of one
device share diffusion where the path allows it:

| netlist | drawn |
|---|---|
| `ng` (or `nf`) above 1 | that many fingers, which add up to `w` |
| `m` above 1 | `m` copies of the device, each of width `w` |
| a finger wider than its band | the fewest fingers that fit the band (NMOS 0.96 um, PMOS 1.44 um) |

The kit's Magic generator draws a device symmetric about its centre on the 5 nm grid, so it draws
w = 0.665 um as 0.67 um and l = 0.135 um as 0.14 um. Widths and lengths must therefore be
multiples of 10 nm. Finger widths are multiples of 10 nm too and add up exactly to `w`. Where
equal fingers would be off that step, some are one step wider: a 2.9 um PMOS becomes 0.96, 0.97
and 0.97 um. A narrower
gate beside wider diffusion breaks Gat.d, so fingers of two widths never share a contact, and the
path puts an Activ break between the two groups. A width or length off the 10 nm step, a device
of more than 32 fingers, a finger under Cnt_a + 2 Cnt_c, a finger name that another device already
has, or `nf` and `ng` that disagree abort naming the netlist line. LVS merges the fingers back into the netlist's device.

## Channel length

Any length from Gat_a up in steps of 10 nm is drawn. A gate sits Cnt_a/2 + Cnt_f + l/2 from the contact
beside it, so a longer gate widens its own column. Each row keeps its own pitch along a path, and
a row that breaks moves up to the row furthest on, which aligns the two rows again. Where the NMOS
and PMOS gates of one column end up at different x (rows of different lengths, or a break longer
than two column steps under a changed Act_b), each poly is drawn at its own device and one gate
contact serves both, as long as one shape holds the other. Otherwise the column gets two gate
contacts. Before routing, every gate pad and poly line of one net is checked against those of
every other net for Gat_b, and a layout that fails is given up for the next one.

## Gate contacts

Gate contacts sit in the gap between the NMOS and PMOS bands, close to their own device. The gap
is 0.62 um (`gap_height` in the template), which holds one gate contact in height. Two contacts
stacked in one column need 0.92 um (Cnt_e + Cnt_a/2 of reach on each side and 0.48 um between
the pads), so they fit only where the two devices leave 0.30 um of their bands free.

The placement therefore pairs devices with the same gate across the rows, reversing a path where
that helps, so that transmission gates and latch loops share columns. A column whose rows still
carry different gates and cannot stack their contacts costs as much as many columns of wire, and
each such stage also gets placements with an Activ break in one row before that gate, which moves
the two gates to columns of their own. In a cell without a clock, such a column may instead take
its NMOS contact in the clock band below the NMOS (y 0.885 um in the stock template), unless an
NMOS contact on VSS lies within 0.39 um, whose Metal1 it would cut off from the rail. That
contact's net leaves on Metal1 round the end of the diffusion, so it routes only where the cell has
room beside its devices. When neither fits, synth aborts naming the column and the gap.

## Placement and routing tries

synth tries a fixed list of layouts in two phases and keeps the first that routes. The same netlist
always gives the same layout.

| count | value |
|---|---|
| device placements, best first by wire span, column matches and crossing columns | 3 in each phase |
| column layouts of each placement (centred, then aligned to the pin grid) | up to 4 |
| cell widths | the least, then up to 2 sites wider |
| route orders for one layout, first phase and second phase | 24 and 8 |
| route orders for one phase | 160 |
| access spots for each pin | 6 |

The first phase tries each placement at the least width, then all of them one site wider, then
two. A net that finds no path even when it is routed before every other net ends its layout at
once. When nothing routes, the second phase places the stages again with every column that carries
two gates broken apart and with a cost for nets whose wires from the NMOS row to the PMOS row cross,
routes with no preferred direction on either layer, and keeps the gate pads at their least height
so that pins find the gap free. The five central cells route in the first phase with their first
placement at their least width, as before the other placements and the second phase were added,
so their layouts and LEF are unchanged. The cell report (`build/reports/CELL.txt`) gives the phase, the
layout, the placement, the sites added and the route orders used, and an abort names the last net
or pin that failed.

## Synthesis cases

`tests/cases/synth/` holds netlists for the topologies that the library will need, written for
this project. `make synth-cases` builds them into `build/synth_cases/` (layout and LEF), and
`make test` runs `signoff run signoff/synth_cases.toml --only drc,lvs` on them. A case that does not
build is listed in `signoff/pending` as `miss:synth:CASE`, left out of `signoff/synth_cases.toml`
with a comment, and still built by every `make synth-cases`, which fails once it builds so that the
row is removed.
