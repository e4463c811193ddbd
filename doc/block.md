# prbs7_ser4 block

The block is a PRBS7 generator (x^7 + x^6 + 1), a 4:1 serialiser, a 1:4 deserialiser and a PRBS7
checker, tiled from gusset slices. The serial line loops back from the serialiser into the
deserialiser, and the checker compares each received bit with the sum of the bits six and seven
places earlier. It is not built yet. This page holds the requirements that the netlist and the proof
bench must meet when they are written.

| port | direction | function |
|---|---|---|
| CLK | input | bit clock |
| LOAD | input | synchronous load: seeds the PRBS7 state, clears ERR and restarts the checker |
| INJ | input | inverts one serial bit while high |
| ERR | output | sticky, high after any mismatch once the checker is locked |
| SER | output | the serial line |

## LOAD while running

A LOAD can arrive while the block runs and the checker is locked. The serialiser, deserialiser and
checker then still hold bits of the old sequence, and the first new bits would be compared with sums
of old ones. LOAD must therefore clear the checker's lock flag and its lock counter as well as ERR.
The checker locks again only after the pipeline and all seven history bits hold data from after
LOAD. The same holds at power-up: the lock flag must start cleared, never set.

The proof bench must apply a second LOAD while the block runs and show that ERR stays low after it.
