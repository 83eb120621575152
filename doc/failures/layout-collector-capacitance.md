# Drawn array over the collector node budget at slow and cold

Seen in the collector bench of the pa_array configuration (`signoff run signoff/pa_array.toml`, run of 23 December 2026 on the uncommitted tree). The drawn array's collector, at 6 mA with its base at AC ground and 27 GHz, reads 233.1 fF at typical, 211.7 fF at fast, 256.1 fF at slow and 253.7 fF at cold against the 250 fF budget.

The 64 devices alone read 192.0, 170.6, 215.1 and 212.7 fF at the same corners (schematic netlist), which leaves 35 fF for wiring at slow. The first drawing, with Metal3 row straps and two Metal4 buses, added 84 fF and read 276.3 fF at typical. Of the drawn wiring, 18 fF lies inside the kit's npn13G2 cells themselves (0.28 fF a cell, mostly its collector strip against the emitter strap and the substrate), and every micrometre of collector wire between cells adds about 0.08 fF, mostly fringe to the substrate.

We packed the cells so that neighbouring substrate rings coincide (5.8 by 6.21 um), ran the collector as a Metal1 comb that continues each cell's own collector strip with no via stack and no crossing, mirrored every other row so that collector rows face collector rows, and moved base and emitter to the other side of the array. That took the wiring from 84 fF to 41 fF. A comb needs about 63 pitches of wire whatever its layer, and the higher metals gain less in fringe than their via stacks cost, so no further drawing closes the last 6 fF at slow. The row stays unmet at slow and cold until the budget or the network that sets it is revisited.
