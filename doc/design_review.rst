Design review
=============

Findings R1 to R13 were raised against the plan before the first cell was drawn, S1 in a second
reading of the plan, V1 to V11 in a review of the first synthesiser against the plan, W1 to W10
in a review of the central cells' changes (stated loads, column layouts, pin shapes and views), and
X1 to X6 in the work on the chain check, the cell models and the block netlist, Y1 to Y9 in a
review of that work, Z1 to Z5 in a trial of the drawn cells in OpenROAD, and K1 to K11 in a
review of ``gusset tile`` and the routed block, L1 to L10 in a review of the characteriser, L11
to L13 in a second simulation of its Liberty, N1 to N4 in trying synth on netlists written
elsewhere, and M1 to M12 in a review of the synthesiser's
generalisation (fingers, lengths, crossing columns and retries) and its first sign-off (M12).
The table
gives the case that fails without the fix, how bad it is, what the project does about it, and the
test or run that covers it. A finding whose part is not built yet names the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Loading the stock kit aborts, because the Metal1 sidewall offset is negative, Act_d and
       Mn_d are areas off the grid, Cnt_c_sram is an off-grid length and LBE_h has no value.
     - blocks all
     - Every key that gusset uses has a kind. Only lengths that gusset draws are grid-checked, an
       offset may be negative while spacing plus offset stays positive, and "No value" is kept as
       no value.
     - ``tests/rules.test``: the stock kit loads, M1_b of 0.177 and "0.18um" abort, an offset that
       makes spacing plus offset zero aborts and one just inside loads.
   * - R2
     - A slice that holds both word-clock and bit-clock registers shorts CLK to CLK/4 through its
       one Metal2 clock strap.
     - shorts
     - One clock net for each slice, and every register on CLK with a one-in-four enable. In the
       netlist the chain check traces every clock pin back to one input port without inversion,
       and a clock net into a data pin is an error.
     - ``gusset chain check blocks/prbs7_ser4.v`` in ``make test`` (one clock, CLK);
       ``tests/chain.test`` clock cases. ``tests/tile.test`` tile-1.1: a plan with CLKA and CLKB
       in one slice aborts, naming both. signoff routed and lvs on the block in ``make test``
       (1132 devices match).
   * - R3
     - A register output that floats while CLK is low picks up the clock through a Metal3 wire
       routed over the clock strap.
     - silent corruption
     - The register ends in a static output stage (``cells/gs_dfftspc_r_x1.spice``). Latch outputs
       are annotated as dynamic. ``gusset synth`` reports the clock coupling of every dynamic node.
     - Cell report of ``make``. ``gusset tile`` puts a Metal3 and a Metal1 obstruction over every
       clock strap and a non-default spacing of d_clk on every dynamic net (``tests/tile.test``
       tile-2.1, 3.1 and 3.2). ``checks/coupling`` on the routed extraction in ``make test``
       (``tests/coupling_routed.test``) fails on dvpa and enb, listed as
       miss:coupling:prbs7_ser4; ``tests/coupling_block.test`` holds its limit, order, error and
       hand-calculation cases.
   * - R4
     - The chain check rejects the thesis's single-latch chains, and an inverter added to the
       block netlist can never break a parity.
     - fault cannot bite
     - Chain rules as the thesis gives them, stages derived from the transistor netlists, and the
       parity fault planted inside the register.
     - ``tests/chain.test`` with the cases in ``tests/cases/chain`` (``doc/chain.md`` maps each
       rule onto its cases); the [[fault]] parity (``tests/faults/parity.patch``, ``make chain``
       prints "parity").
   * - R5
     - Pins routed on the dense wiring grid never land on the 0.42 um Metal1 tracks and the 0.48 um
       x grid.
     - every cell fails
     - Pins are drawn first, on a recorded pin track at an x on the 0.48 um grid. Internal nets are
       routed afterwards.
     - ``checks/template_check.py`` on every built cell in ``make test`` (pin label on a track and
       on the grid, pin shape and Metal1 pad around it), with ``tests/template_check.test``
       template_check-5.1 to 5.12; ``tests/pins.test`` on every built cell's LEF.
   * - R6
     - The fmax search never simulates its bounds, so a dead block reports the low end as fmax.
     - false figures
     - Both ends are simulated first, LOAD clears ERR, and inj_caught needs ERR low before the
       pulse and high after it.
     - Proof bench and its stuck-ERR patch (not built).
   * - R7
     - The NMOS-like n-latch's output rises while it holds, and its ratioed high level at ss and
       125 C may fall outside 10 % of the rail.
     - logic check fails
     - ``precharge`` and ``levels`` for both latches. The schematic bench showed that tt, ff and
       fs, not ss, set the n-latch's ratioed level, so the bench judges the level at tt, ss, ff, fs
       and sf, and the PMOS is sized for fs (0.907 VDD with 1.35 um). A latch model alone still
       failed signoff logic, because signoff moves the inputs while the latch holds: the Liberty
       states the forcing inputs as ``preset`` (n-latch) and ``clear`` (p-latch). The levels are
       taken from the ss run of ``make lib`` (``build/lib/CELL.txt``), widened to hold at tt too.
     - ``bench/schematic.tcl`` latch test at five corners (``doc/cells/sizing.md``); signoff logic,
       liberty and arcs on both latches at tt and ss in ``make test``;
       ``tests/liberty_figures.test`` compares the characterised levels with the schematic bench.
   * - R8
     - CI runs 120 minutes, and decks in a fresh folder with an empty HOME find no PSP models.
     - CI fails
     - CI must end within 60 minutes on 2 cores and prints each step's time. Every deck loads the
       OSDI models itself.
     - ``.ci/run`` on a clean clone with an empty HOME, which prints each step's time.
       ``bench/schematic.tcl`` and the characteriser (``characterise/deck.tcl``) load the models in
       their own decks, and each characterisation run gets its own folder as HOME. ``make lib``
       took 279 s for five cells at two corners on 2 cores (``doc/characterise.md``).
   * - R9
     - The 125 C hold limit is measured only at tt and ss, while the fast process leaks most.
     - datasheet too optimistic
     - The project's own hold run adds ff at 1.32 V and 125 C.
     - Hold bench (not built).
   * - R10
     - A 320-clock proof at 4 GHz takes 36 minutes and the full bisection about 70 CPU-hours.
     - CI far over time
     - An OpenSTA bracket, eight-word patterns and a time step tied to the period.
     - CI step times, once the proof exists.
   * - R11
     - signoff's logic check would simulate the two block cells over every vector.
     - sign-off fails
     - Binding rows errors and inj_caught at every corner stand in for it.
     - signoff spec (not built).
   * - R12
     - Peak current per GHz taken at each block's own fmax rewards the faster block.
     - goal cannot fail as meant
     - Currents are compared at one clock per corner (fcmp_ghz), and power per GHz is its own
       figure.
     - Goals ipeak_per_ghz_ratio_tt and _ss (not built).
   * - R13
     - Two full guard rings in every slice leave under 1.3 um for both devices.
     - space
     - A guard frame for each slice: a ptap1 strip with its VSUB track at the VSS edge and an ntap1
       strip with its VNW track at the VDD edge. The gap between NMOS and PMOS is not ringed.
     - ``checks/template_check.py`` in ``make test`` (ptap1 and ntap1 strips, VSUB and VNW tracks,
       rails, NWell and pSD edges of every cell) with ``tests/template_check.test``
       template_check-4.x, 6.x, 7.x and 8.x; signoff drc and abutment on the five drawn cells.
   * - S1
     - A LOAD while the block runs clears ERR but not the checker's history, so the first new bits
       are compared with old ones and ERR rises on a sound block. Power-up with the lock flag set
       does the same.
     - false figures
     - LOAD must clear the checker's lock and its counter, and the checker must lock again only
       after the pipeline and seven history bits hold data from after LOAD. The proof bench must
       apply a second LOAD while the block runs.
     - Not built yet. The rule is in ``doc/block.md`` and the case is on ``signoff/pending`` as
       ``miss:block:load-while-running``.
   * - V1
     - A gate column whose NMOS and PMOS gates are on different nets passed the poly check while
       its two lengthened Metal1 pads overlapped.
     - cell fails
     - The two pads of such a column stay plain, and synth aborts with the room needed and left.
     - ``tests/magic.tcl`` magic-3.1 (kit DRC of a two-contact cell) and magic-3.2.
   * - V2
     - The router's coupling estimate counts same-layer sidewall coupling only, and reads low
       against Magic's extraction (X 236 against 341 aF).
     - false figures
     - The cell report takes dV from Magic's coupling extraction of the drawn cell and prints
       both figures.
     - ``build/reports/CELL.txt`` of ``make``; ``tests/coupling.test``.
   * - V3
     - The register's dynamic nodes stay above f_dist after the spacing passes, and synth exits 0.
     - silent corruption
     - The disturbance is tested, and the register is a listed miss.
     - ``tests/coupling.test``; ``miss:coupling:gs_dfftspc_r_x1``.
   * - V4
     - A dynamic output port that drives no gate inside the cell aborts synth.
     - cell fails
     - The netlist states the port's least external load (``*@ load Q 1.0f``, the least input
       capacitance of a latch input that the bench measured), and synth counts it in C_n. A port
       with no stated load aborts naming the annotation.
     - ``tests/magic.tcl`` magic-3.4, 3.7 and 3.8; ``tests/netlist.test`` netlist-3.1 to 3.5.
   * - V5
     - Cells without a clock put Metal2 into the clock band, 0.15 um from the slice's strap.
     - check fails
     - Every cell keeps the clock track free on Metal2. The NMOS band starts where a via on the
       lowest contact of a 0.30 um device clears the track (nmos_bottom 1.105 um).
     - ``tests/magic.tcl`` magic-3.1; ``tests/template.test`` template-2.3.
   * - V6
     - The minimum-area fix grew thin pieces off earlier fills and left 0.075 um Metal1 stubs.
     - cell fails
     - Every growth is at least the wire width across and along.
     - ``tests/magic.tcl`` magic-3.1 (kit DRC of the case that showed it).
   * - V7
     - The NWell edge splits the device height at a fixed share, and fingers are refused.
     - cell fails
     - A device wider than its band is folded into the fewest fingers that fit, and ng and m are
       drawn as fingers (see N1). The share stays fixed and is recorded in the template's first
       line.
     - ``tests/magic.tcl`` magic-3.5 and magic-3.6 (kit DRC); ``tests/fingers.test`` fingers-1
       and fingers-2.
   * - V8
     - The ntap1 strip stopped 0.24 um inside each side, so abutted strips never closed a ring.
     - false figures
     - Both strips run to the cell sides, and the NWell reaches NW_e past them.
     - signoff drc and abutment on both cells.
   * - V9
     - The LEF had no pin directions, so OpenDB read outputs and supplies as inputs.
     - check fails
     - Pins get their class from the netlist (driven ports are outputs, supplies inout).
     - ``build/lef`` of ``make``; signoff lef.
   * - V10
     - Widths from 0.15 um to under 0.30 um passed the reader and then failed in routing.
     - cell fails
     - synth refuses a device narrower than Cnt_a + 2 Cnt_c, naming file, line and width.
     - ``tests/magic.tcl`` magic-3.3.
   * - V11
     - The cell report's d_clk is sized for the node's longest wire in the cell, not for a block
       route.
     - check fails
     - None yet; ``gusset tile`` must size each dynamic net's spacing from its routed length and load.
     - ``miss:tile:block-clock-distance``; ``checks/coupling`` (not built).
   * - W1
     - OpenROAD's pin access finds no access point on 16 of 18 signal pins of abstracts written
       with ``lef write -pinonly``, and on 5 of 18 with the whole-net pins of plain ``lef write``.
     - blocks the routed block
     - The abstracts go back to plain ``lef write``. synth keeps an access point free on every
       signal pin (Z1).
     - ``checks/pin_access`` in ``make test`` on every drawn cell.
   * - W2
     - With ``-pinonly`` the Metal2 clock track of a clocked cell was an obstruction, so the slice's
       strap could never join CLK.
     - blocks the routed block
     - Plain ``lef write`` puts the whole CLK net, the track included, in the pin.
     - ``lef/gs_dfftspc_r_x1.lef`` and the latches' LEF; signoff lef and rebuilt.
   * - W3
     - A break offsets a row by Cnt_a + 2 Cnt_c + Act_b, two column steps only with the stock
       Act_b. Where one row breaks and the other does not, a gate column gets two x values, and
       Act_b 0.22 gives Gat.d.
     - cell fails with changed rules
     - A row that breaks moves up to the row furthest on, so the rows align again after every
       break. Where Act_b makes a break longer than two column steps, the other row's gates stay
       behind by the excess, and each poly is drawn at its own device under one gate contact. The
       register, the XOR and the multiplexer rebuilt with Act_b 0.22 are clean in the kit's DRC,
       but none of their best placements has such a column, so that drawing is not yet proven.
     - ``tests/synth.test`` synth-4.0.205 and synth-4.0.22; ``miss:synth:row-breaks``.
   * - W4
     - The template checker passed a port label whose pin shape was gone as an inner node, and did
       not look at the Metal2 pin shapes of VSUB and VNW.
     - check fails silently
     - The checker reads each cell's ports from its netlist (``--cells cells``) and wants every port
       labelled on a pin shape of its layer, with guard pins on their tracks.
     - ``tests/template_check.test`` template_check-5.13 to 5.17.
   * - W5
     - ``*@ load Q 1.0`` read as 1 F and reported dV 0.0000 within f_dist. A second load line
       replaced the first.
     - false figures
     - A load needs an f or p suffix, lies above 0 and at most 100 fF, and is stated once.
     - ``tests/netlist.test`` netlist-3.6 to 3.11.
   * - W6
     - The holding capacitance counts each driven gate at Cox W L, about half again the off-state
       gate capacitance, so every reported dV reads about a quarter low.
     - false figures
     - None yet.
     - ``tests/clock.test`` clock-6.1; ``miss:clock:off-gate``.
   * - W7
     - A cell that never routes could spend about 4.4 minutes over eight placements, and aligned
       layouts a grid step apart were tried as different layouts.
     - CI over time
     - One budget of route orders a cell over all placements and passes (96, 160 since Z5),
       printed in the report, and aligned layouts within a quarter site of a kept one are dropped.
     - ``tests/magic.tcl`` magic-1.10; ``tests/synth.test`` synth-3.4.
   * - W8
     - No aligned layout was built in CI, because all five cells route at the plain layout.
     - untested path
     - A test draws the multiplexer at its first aligned layout.
     - ``tests/magic.tcl`` magic-3.9 (kit DRC).
   * - W9
     - A cell name built twice in one Magic session kept the first layout's devices.
     - silent corruption
     - synth deletes the in-memory cell of that name before drawing.
     - ``tests/magic.tcl`` magic-1.11.
   * - W10
     - The template's pad width and the drawn pin pad came from different formulas.
     - cell fails with changed rules
     - synth draws the pin pad from the template's pad width and height.
     - ``checks/template_check.py`` pin shape and pad checks on every cell.
   * - X1
     - Table 1 read for every pair of blocks rejects the TSPC register itself, whose p-latch feeds
       its n-dynamic stage, and so every register in the block.
     - every block fails
     - A latch into a dynamic block is not possible only within one chain (same type). The output
       of a latch of the other type is the next chain's input, which has no restriction.
     - ``tests/chain.test``; ``make chain`` on the block.
   * - X2
     - With the fo-data chain clause read as "one latch, last", the register's n-data chain with an
       inverter before its n-latch still passes, so the parity fault cannot bite.
     - fault cannot bite
     - A single-latch chain passes only when it holds no dynamic block. A chain with a dynamic
       block needs an even count between it and a latch.
     - [[fault]] parity; ``tests/chain.test``.
   * - X3
     - A Johnson counter built of NOR p-latch and NAND n-latch pairs alone locks at all ones and
       never enables, because each NMOS-like latch passes a rising output while it holds.
     - block dead
     - The count sits in two registers, and NOR p-latches and a NAND n-latch decode the enable.
     - ``tests/block.test`` block-2.1 (the pair divider never enables) and block-1.1.
   * - X4
     - The register's Q glitches high at the rising edge when it captures a 0 after a 0, and an
       NMOS-like p-latch that holds on it is pulled low, which cancelled every enable.
     - block dead
     - The enable passes through two p-latches, so the glitch only pulls the first one low while
       the second holds.
     - ``tests/block.test`` block-1.1 with the switch-level models. The glitch is an artefact of
       zero delay (Y8), and the decode works either way (``bench/divider.tcl``).
   * - X5
     - The zero-delay cell models turned an unknown data input at the clock edge into an unknown
       stored level, so ERR became unknown once the checker locked.
     - false failure
     - A stage that can hold keeps its level while an unknown input can only pull it the same
       way. The lock bit, not the mismatch, selects in ERR's AND multiplexer.
     - ``tests/block.test`` block-1.1; signoff logic on all five cells at tt and ss.
   * - X6
     - A lock count of three words lets stale bits in the deserialiser and history raise ERR after
       a LOAD while running.
     - false error
     - The checker locks four words after LOAD.
     - ``tests/block.test`` block-1.3 (the three-word copy fails).
   * - Y1
     - The divider's NAND n-latch, with two 0.30 um NMOS in series, drives the select pins of all
       26 word-rate multiplexers, and enb never falls within 10 % of the rail at tt and 1 GHz.
     - block dead
     - enb drives one register, and each slice takes its own enable register from it.
     - ``bench/divider.tcl`` at tt and ss in ``make test``; ``tests/divider.test`` divider-4.1 (the
       direct enable fails at tt).
   * - Y2
     - A p-latch into an n-dynamic stage through one inverter passed, although the holding
       p-latch can only fall and the inverted edge makes the dynamic stage evaluate.
     - false pass
     - A latch into a dynamic block of the other type needs an even count between them.
     - ``tests/chain.test`` chain-1.11, 1.11.1 and 1.11.2.
   * - Y3
     - A block whose output feeds blocks of its own type and also another type ended no chain on
       the second branch, so a dynamic block feeding a p-latch directly passed.
     - false pass
     - A chain also ends at every block that feeds another type or a port.
     - ``tests/chain.test`` chain-2.11.1, and chain-1.18, 1.19 and 1.24.
   * - Y4
     - One INJ pulse corrupts three comparisons, so the testbench passed a checker with a single
       working bit.
     - false pass
     - INJ in each of the four places of a word, and the four delays to ERR must be consecutive.
     - ``tests/block.test`` block-1.1 and block-1.5 (a dropped checker bit fails).
   * - Y5
     - The enable relies on the n-latch pulling up while the clock is low, and a plain latch arc in
       Liberty will not show that half-cycle path to the enable register.
     - fmax estimate wrong
     - None yet. The Liberty of gs_nlatch_nand2_x1 must carry the clock-low arc from A to Q, or
       the timing run must constrain that path.
     - Liberty and the proof bracket (not built).
   * - Y6
     - The thesis's NMOS-like n-dynamic and p-dynamic blocks are derived as a p-latch and an
       n-latch.
     - blocks later cells
     - None yet.
     - ``tests/stage.test`` stage-2.7; ``miss:chain:nmos-like-dynamic``.
   * - Y7
     - Every register sits on CLK with no buffer for each slice, TIE_HI and TIE_LO are ports that
       the plan's table lacks, and an INJ that changes while the clock is low reaches the serial
       register's p-latch directly.
     - blocks tiling and proof
     - INJ is registered. The clock buffers come with gs_clkbuf_x4, and the tie ports with gs_tie.
       The reference block must take the same two ports until then.
     - ``gusset tile`` and the reference block (not built).
   * - Y8
     - The zero-delay models show the register's QB dip as a full-swing glitch on Q, and a fault
       message of "parity" alone would also match a Table 1 parity violation.
     - misleading model
     - Each model's header says that races complete in zero time. The parity fault must print
       "rule configuration, parity".
     - [[fault]] parity.
   * - Y9
     - The block netlist and testbench opened with long summaries, the models with a six-line
       header, and the block document named a register that the netlist lacks.
     - style
     - Title lines only, and the document names the netlist's nets.
     - Read in full.
   * - Z1
     - A ten-instance block of gs_dfftspc_r_x1 and gs_xor2_x1 stops in OpenROAD's detailed router
       with "No access point for x01/B": the XOR's pin B lies under an internal Metal2 wire and is
       boxed in on Metal1. signoff's lef check passes the cell, since it proves the abstract true,
       not reachable.
     - blocks the routed block
     - After routing, synth finds on each signal pin's Metal1 a crossing of the 0.48 um grid and a
       pin track where a Via1, its Metal2 and a Metal2 escape along the track (0.72 um from the
       via's centre, the Metal2 minimum area) keep the spacing from every other net; failing
       that, it reaches one on Metal1, or routes again the few nets in the way, or routes the cell
       again with the spot reserved. The spot is kept free of fill, and the report gives it.
       gs_mux2_x1 grew from 11 to 12 sites; the other four kept their size.
     - ``checks/pin_access`` on every drawn cell in ``make test``; ``tests/pin_access.test``
       (``xor_boxed.lef``, the abstract before the fix, fails on pin B); the routed block of
       ``make block``.
   * - Z2
     - OpenROAD found no access point on a pin whose Via1 had Metal2 room for 0.69 um up the
       track from its centre, and one with 0.74 um: the escape of an access point must hold a
       Metal2 wire of the minimum area, not only reach the next track.
     - blocks routing
     - The escape runs 0.72 um (Mn_d over Mn_a) from the via's centre.
     - ``tests/pin_access.test``: ``open.lef`` passes with one access point, ``short.lef``, 0.05 um
       shorter, fails.
   * - Z3
     - Magic's abstracts put gate poly in the pins and start with NOWIREEXTENSIONATPIN, which
       OpenROAD warns about as obsolete.
     - warning
     - views moves every pin shape on a layer that the kit's technology LEF does not call a
       routing layer into OBS, and drops the statement. checks/pin_access fails on any warning
       while reading a cell's LEF.
     - ``tests/lef.test``; ``tests/pin_access.test`` (``obsolete.lef`` fails).
   * - Z4
     - In the installed OpenROAD, ``detailed_route -bottom_routing_layer`` stops with DRT-0511, and
       the kit platform's make_tracks.tcl puts Metal1 on 0.48 um and Metal2 on 0.42 um, the other
       way round from the technology LEF's pitches that the slice is built on.
     - blocks routing
     - Routing layers come from ``set_routing_layers``, and tracks from ``make_tracks`` on the
       technology LEF's pitches (doc/routing.md).
     - ``checks/pin_access``; ``flow/block_route.tcl`` in ``make block``.
   * - Z5
     - With access points kept, gs_mux2_x1 routes at its fourth placement after 93 of the 96 route
       orders of its budget, and in the rule_spacing fault's build (Act_b 0.005 um lower) it
       needed 98, so that build stopped and the fault went uncaught. Trying fewer orders in a
       pass with reserved spots instead left the multiplexer at 13 sites.
     - blocks a fault
     - The budget is 160 route orders. The multiplexer's layout at the stock rules is unchanged.
       The access search that makes it need so many orders is left as it is; synthesis that
       generalises (issue 11) takes it up.
     - signoff faults ``rule_spacing_activ`` and ``rule_spacing`` in CI.
   * - K1
     - A clock port that also feeds a data pin: the strap carries CLK to strap pins only, so the
       data pin is left open, and OpenROAD still reports 0 violations.
     - silent open
     - tile aborts when a strap net reaches any pin other than a strap pin, naming the Verilog
       line.
     - ``tests/tile.test`` tile-4.1 (``mixed.v``).
   * - K2
     - A gated clock from a logic gate drives the registers of two slices. Nothing joins the two
       straps, and the gate's output is never wired.
     - silent open
     - A strap net that is no block port must be driven by one strap pin (the slice's clock
       buffer) and stay in that slice. A gate output on a strap net fails as in K1.
     - ``tests/tile.test`` tile-4.2 (``gated.v``).
   * - K3
     - With an odd slice count the top edge is a VDD edge with no ptap1 beyond it, and no
       gs_tap_guard closes the row ends, so the guard ring is open.
     - wrong layout, unchecked
     - Not mended: gs_tap_guard and the guard-ring check are not built.
     - Listed as miss:tile:open-edge-ptap.
   * - K4
     - ``-out`` was deleted before any check, so ``-out build`` would wipe the build.
     - data loss
     - tile removes only a folder that holds its own ``tile.stamp`` and refuses any other.
     - ``tests/tile.test`` tile-5.1.
   * - K5
     - A failed route named its log in a folder that the failure then deleted.
     - diagnosis lost
     - A failed run is kept as ``OUT.failed`` with its logs, and the message names them there.
     - ``tests/tile.test`` tile-5.2 (a stand-in openroad that fails).
   * - K6
     - A bus port is ``D[0]`` in the layout's labels and ``D_0_`` in the schematic, so LVS fails
       on any block with buses.
     - LVS fails
     - The floorplan DEF, the schematic and checks/coupling all spell bus bits as ``D_0_``.
     - ``tests/tile.test`` tile-4.3 (``bus.v``).
   * - K7
     - Once gs_clkbuf_x4 drives each strap, the clock into the buffers is an ordinary routed net
       that checks/coupling does not count as a clock.
     - check passes when it should fail
     - Not mended: the buffer is not drawn yet.
     - Listed as miss:coupling:buffered-clock.
   * - K8
     - The non-default spacing is sized from the instances' span, not the routed length, and
       the detailed router does not keep it from the clock pins inside the cells. dvpa runs on
       Metal2 0.33 um from gs_platch_nor2_x1's CLK column.
     - wrong result
     - Not mended. checks/coupling measures the routed block and fails on dvpa (0.0999) and enb
       (0.0541). Most of enb's coupling, and 206 of dvpa's 572 aF, is inside the cells.
     - ``tests/coupling_routed.test``; listed as miss:coupling:prbs7_ser4, miss:tile:ndr-pins and
       miss:tile:block-clock-distance.
   * - K9
     - The strap's Via2 and the router's track pitches were fixed numbers, so a rule file with a
       larger Via2 would still get the stock via.
     - DRC fails after a rule change
     - The via comes from Vn_a, Vn_c and Vn_c1, and the tracks from the template's site and pin
       pitch.
     - ``tests/tile.test`` tile-6.1: with Vn_c1 raised from 0.05 to 0.07 um the via's Metal2 and
       Metal3 grow to 0.165 um from its centre.
   * - K10
     - A signal pin lying wholly on the clock track sits under the strap's Metal1 obstruction,
       out of the router's reach, although the template lists that track.
     - route fails
     - tile aborts, naming the cell and pin.
     - ``tests/tile.test`` tile-5.3 (``track_pin/gs_xor2_x1.lef``).
   * - K11
     - ``tests/coupling_routed.test`` read the extraction without checking that it was newer than
       the routed GDS.
     - stale pass
     - The test fails on an extraction older than the GDS.
     - ``tests/coupling_routed.test``.
   * - L1
     - A dynamic cell's DC operating point loses the level of a floating output in some states
       (the register's !D&!CLK&Q came out with Q near 0 V), and a floating inner node settles
       between the rails (the register's D&CLK&Q draws 1.8 uW at tt).
     - wrong figure
     - States whose point loses a stated output level are left out of the Liberty and listed in
       ``build/lib/CELL.txt``. The inner-node case stays, because signoff's arcs check judges
       leakage by the same DC point; ``doc/characterise.md`` says what the figure means.
     - signoff arcs leakage items at tt and ss; ``build/lib/CELL.txt`` of ``make lib``.
   * - L2
     - The energy of an edge took off the static current of the state after the edge for the
       whole window, so a ratioed latch's energy moved between rise and fall with the input slew
       (n-latch A to Q rise from 0.0028 to -0.017 pJ).
     - wrong figure
     - The state before the edge is taken off up to the input's middle, the state after from
       there.
     - ``tests/characterise.test`` characterise-6.1 and 6.2 (hand calculation, the two currents
       not swapped); signoff arcs energy items.
   * - L3
     - OpenSTA leaves preset and clear arcs out unless ``sta_preset_clear_arcs_enabled`` is set,
       and no Liberty check stops an n-latch input from falling while the latch holds.
     - misleading
     - ``doc/characterise.md`` says to set the variable and states the cell's rule. No check
       is added.
     - Listed as miss:characterise:latch-hold-rule.
   * - L4
     - At a clock slew of 0.3 ns every cell still works with a pulse as short as its ramps, so
       the pulse-width table gives the bench's floor (0.5 ns).
     - pessimistic figure
     - The floor is kept, since no shorter full-swing pulse can be tried, and
       ``build/lib/CELL.txt`` lists every such point.
     - ``build/lib/CELL.txt`` of ``make lib``; signoff arcs pulse items.
   * - L5
     - ``max_capacitance`` was the greatest load of the grid (32 fF), where the latches' slews
       reach 0.49 to 0.83 ns, beyond every table's slew range.
     - misleading
     - ``max_capacitance`` is the greatest load at which every transition table stays within
       0.3 ns (16 fF for the latches).
     - ``tests/characterise.test`` characterise-16.1 and 16.2.
   * - L6
     - For netlists from elsewhere: a second output of a register got no clock arc, and a
       constraint measured twice for one pin kept the last result.
     - wrong figure
     - Every output gets its clock arc, with IQ or IQN as its function (an output that is
       neither is refused), and repeated constraints keep the worst.
     - ``tests/characterise.test`` characterise-15.1 (``dff_qqn.spice``).
   * - L7
     - Only the slowest side state's tables are published, so a hold analysis downstream sees
       no shorter delay.
     - optimistic hold downstream
     - None: signoff's arcs check asks for the slowest side state that a ``when`` allows.
     - None.
   * - L8
     - The setup and hold grid has two slews on each axis.
     - coarse table
     - None in this budget (five cells at two corners in under 6 minutes on 2 cores).
     - signoff arcs checks one grid point.
   * - L9
     - ngspice's stderr was not read, and any line holding "error" failed a run, a cell name
       too.
     - missed failure
     - Both logs are read, for lines that start with "Error" and for failed measures, aborts,
       small time steps and singular matrices.
     - ``tests/characterise.test`` characterise-11.3.
   * - L10
     - Figures under 1e-4 were printed with two or three digits, and a rebuild could miss the
       1 % of signoff's rebuilt check.
     - rebuilt fails
     - Six significant digits, in exponent form where needed.
     - ``tests/characterise.test`` characterise-8.7; signoff rebuilt.
   * - L11
     - The latches' setups and pulses were taken at 1 fF alone, the register's pulse with D rising
       alone; at 4 fF the n-latch's setup needs 110.5 ps against 62.1.
     - optimistic figure
     - Tables over the output's load; pulses over both data moves.
     - ``tests/constraints.test``.
   * - L12
     - The guide gave max_capacitance at tt alone (latches 8 fF at ss), and left out the pulse
       criterion and how unmeasured inputs move.
     - misleading
     - Both corners' figures, the criterion and the 0.02 ns slew stated.
     - ``lib/gusset_ss.lib``.
   * - L13
     - At ss with a slow clock the register's setup bends with the load; between 1, 8 and 32 fF
       the Liberty stated 28.1 ps where 16 fF needs 32.6.
     - optimistic figure
     - Setups at every load of the grid.
     - ``tests/constraints.test``.
   * - N1
     - A device with ng or m above 1, or wider than its band (a 1.1 um NMOS), was refused.
     - cell fails
     - Each device becomes fingers that add up exactly to its width, folded into the fewest that
       fit the band, some one step wider where equal ones would be off the step
       (``doc/synth.md``). Fingers of two widths get a break between them. The step is 10 nm, not
       the 5 nm grid, because the kit's generator draws w = 0.665 um as 0.67 um (M12).
     - ``tests/fingers.test`` fingers-1 and fingers-2; ``tests/magic.tcl`` magic-3.5 and 3.6 (kit
       DRC); synth cases gs_case_inv_x2, inv_x4, inv_fold and buf_x2 (signoff drc and lvs).
   * - N2
     - A device with l = 0.15 um was refused.
     - cell fails
     - A gate sits Cnt_a/2 + Cnt_f + l/2 from its contacts, each row keeps its own pitch along a
       path, and a row that breaks moves up to the other. Gates of one column at different x share
       one gate contact where one shape holds the other.
     - ``tests/fingers.test`` fingers-3; synth cases gs_case_inv_long, nand2_long and nand2_mixed.
   * - N3
     - Where a column carries different gates in its two rows (transmission-gate multiplexer, latch
       loop, master-slave register), two stacked gate contacts need 0.92 um in a 0.62 um gap, and
       the cell did not route.
     - cell fails
     - The placement pays heavily for such a column and also tries a break in either row before the
       gate; a cell without a clock may put the NMOS contact in the clock band; otherwise synth
       aborts naming the column and the gap. The template records ``gap_height``.
     - ``tests/fingers.test`` fingers-4 and fingers-5; ``tests/magic.tcl`` magic-3.2 and 3.10 (kit
       DRC); synth cases gs_case_mux2_tg, latch_tg and dff_tg.
   * - N4
     - After a routing failure the router never tried another placement or a wider cell.
     - cell fails
     - Three placements in each of two phases, each at up to 2 sites wider, with the counts in the
       cell report; the second phase breaks up columns of two gates, pays for crossing row-to-row
       wires, routes with no preferred direction and keeps gate pads short.
     - ``tests/magic.tcl`` magic-1.10; synth cases gs_case_aoi22 and gs_case_mux2_tg, which route
       only in the second phase.
   * - M1
     - The router's preferred-direction cost stayed at the second phase's value after an abort, so
       a later cell of the same session routed differently.
     - cell fails
     - The cost and the phase are restored in a ``finally`` clause.
     - ``make synth-cases`` (one session for every case).
   * - M2
     - Three synth cases did not build.
     - cell fails
     - gs_case_aoi22 builds in the second phase two sites wider. The latch and register with
       transmission gates are listed misses.
     - ``make synth-cases``; ``miss:synth:gs_case_latch_tg``, ``miss:synth:gs_case_dff_tg``.
   * - M3
     - Fingers named MN1_1, MN1_2 clash with a device of the netlist named mn1_2, and Magic
       changes the first instance instead of adding one, so a device goes missing.
     - shorts
     - A finger name that another device has aborts naming both lines.
     - ``tests/fingers.test`` fingers-2.9.
   * - M4
     - A gate contact in the clock band sits under the strap's Metal2 keepout, so its net can only
       leave on Metal1 round the end of the diffusion.
     - cell fails
     - None in the geometry. It routes where the cell has room beside its devices, which the
       wider cells of the retries give. The band is not used within 0.39 um of an NMOS contact on
       VSS, whose Metal1 it cut off from the rail in gs_case_latch_tg.
     - ``tests/magic.tcl`` magic-3.10 (routed and clean in the kit's DRC with 1.2 um beside the
       devices); ``tests/fingers.test`` fingers-5.3 and 5.4.
   * - M5
     - Rows of different gate lengths drift apart, and an NMOS l = 0.2 um NAND2 put two gate pads
       0.175 um apart, under Gat.b. Another abort named two nets for a column of one.
     - check fails
     - Every gate pad and poly line is checked against those of other nets for Gat_b before
       routing, and a layout that fails is given up. The abort names the x offset when the column
       carries one net.
     - ``tests/fingers.test`` fingers-3.6 to 3.9; synth case gs_case_nand2_mixed.
   * - M6
     - The second phase could retry the first phase's placements.
     - slow
     - The second phase also routes with other costs and short gate pads, so a placement tried
       twice is a different try; the report says which phase routed.
     - the cell reports of ``make synth-cases``.
   * - M7
     - Placements that only swapped fingers of one device counted as distinct.
     - slow
     - Chain orders and placements are compared by device, not by finger name.
     - ``tests/fingers.test`` fingers-4.6 and 4.7.
   * - M8
     - The abort named the spent route-order budget instead of the net that failed, and the report
       did not say which phase's budget it counted.
     - false figures
     - The abort names the last net or pin that failed and gives both phases' counts.
     - ``tests/magic.tcl`` magic-1.10.
   * - M9
     - Synthesis of some cases takes more than a minute.
     - slow
     - A net that fails when routed first ends its layout. The cases over a minute are listed.
     - ``miss:synth:time``.
   * - M10
     - No limit on the count of fingers: m = 1000 drew 1000 devices.
     - slow
     - More than 32 fingers of one device abort naming the line.
     - ``tests/fingers.test`` fingers-2.10 and 2.12.
   * - M11
     - nf and ng given together took ng silently, and the report counted netlist devices, not the
       transistors drawn.
     - cosmetic
     - nf and ng that disagree abort naming the line; the report gives both counts.
     - ``tests/fingers.test`` fingers-2.11.
   * - M12
     - The kit's Magic generator draws a device symmetric about its centre on the 5 nm grid, so
       a 0.665 um finger came out 0.67 um tall, and its gate contact, placed for 0.665 um, broke
       Gat.d and Cnt.e (signoff drc of gs_case_inv_x4). LVS passed, within its 1 %.
     - cell fails
     - Widths, finger widths and lengths go in steps of 10 nm; a netlist width or length off that
       step aborts naming the line.
     - ``tests/fingers.test`` fingers-1, 2.7 and 2.13; synth case gs_case_inv_x4.
