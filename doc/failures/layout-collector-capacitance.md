# Drawn array over the collector node budget at slow and cold

Seen in the collector bench of the pa_array configuration (`signoff run signoff/pa_array.toml`, run of 23 December 2026 on the uncommitted tree). The drawn array's collector, at 6 mA with its base at AC ground and 27 GHz, reads 233.1 fF at typical, 211.7 fF at fast, 256.1 fF at slow and 253.7 fF at cold against the 250 fF budget.

The 64 devices alone read 192.0, 170.6, 215.1 and 212.7 fF at the same corners (schematic netlist), which leaves 35 fF for wiring at slow. The first drawing, with Metal3 row straps and two Metal4 buses, added 84 fF and read 276.3 fF at typical. Of the drawn wiring, 18 fF lies inside the kit's npn13G2 cells themselves (0.28 fF a cell, mostly its collector strip against the emitter strap and the substrate), and every micrometre of collector wire between cells adds about 0.08 fF, mostly fringe to the substrate.

We packed the cells so that neighbouring substrate rings coincide (5.8 by 6.21 um), ran the collector as a Metal1 comb that continues each cell's own collector strip with no via stack and no crossing, mirrored every other row so that collector rows face collector rows, and moved base and emitter to the other side of the array. That took the wiring from 84 fF to 41 fF. A comb needs about 63 pitches of wire whatever its layer, and the higher metals gain less in fringe than their via stacks cost, so no further drawing closes the last 6 fF at slow. The row stays unmet at slow and cold until the budget or the network that sets it is revisited.

A third drawing kept the shared rings and the comb and worked on the spine and on the wiring beside the collector rows. Each step was measured as collector wiring with `signoff extract signoff/pa_array.toml pa_array` (41.0 fF for the second drawing, all of it to nodes at AC ground in the bench). Moving the spine from 3.3 um to 1.16 um right of the last column, as close to its base strips as Metal1 spacing allows, gave 40.2 fF. The emitter rows were Metal2 at 0.72 um from the collector rows, and Metal2 beside a Metal1 wire couples to it without taking any of its fringe to the substrate. We lifted them to Metal3 on the base side of the cells' emitter plates, joined to each plate by a row of Via2 cuts, which gave 39.2 fF and took the base node from 43.7 to 42.4 fF. A spine on Metal4 with a stack at each row end then gave 38.7 fF (Metal2 40.2, Metal3 39.3, Metal5 38.7), so a run as long as the spine does gain from a higher metal. The thick top metals do not. Magic's extraction with the same settings gives a lone TopMetal1 line of its least width (1.64 um) 84 aF/um and a TopMetal2 line (2 um) 69 aF/um, against 58 aF/um for a 0.4 um Metal5 line and 90 aF/um for the 0.3 um Metal1 spine, and their vias are larger. There is no substrate tie or guard metal under the collector wiring to remove.

This drawing reads 230.7 fF at typical, 209.3 fF at fast, 253.8 fF at slow and 251.4 fF at cold (`signoff run signoff/pa_array.toml -j 2`, run of 23 December 2026 on the uncommitted tree), with DRC, LVS and the planted fault passing. It is 2.3 to 2.4 fF lower than the second drawing at every corner and is kept.

Other steps went lower but weaken the array or break a rule, so none was drawn:

- Comb and spine at the least Metal1 width (0.16 and 0.2 um) gave 38.5 fF in place of 39.2, with less width for the collector current.
- Metal2 emitter rows over the base strips gave 38.6 fF in place of 40.2 and added about 5 fF to the base node.
- Arrays of 16 by 4 and 32 by 2 gave 37.8 and 37.1 fF in place of 39.2, with two and four times the current in each comb row and base and emitter rows two and four times as long.
- A column pitch of 5.0 um gave 35.7 fF in place of 39.2 and passes the kit's DRC deck, which holds no HBT geometry rules beyond the emitter count. It puts each ring inside the neighbouring device's TRANS, which the NPN substrate-tie rules of the SG13G2 Layout Rules (section 6.1.3) do not allow, since the tie must enclose TRANS. We read this from the public rule text, whose layer names are stripped, so it is our reading of the rule.

The same rules apply to the rows. At the single row pitch of 6.21 um the mirrored rings overlapped by 0.05 um, and each collector-side ring lay 0.25 um inside the facing device's TRANS, in every drawing up to this one. Pitches of 6.66 um between collector-facing rows and 5.76 um between base-facing rows make the rings coincide for about 0.2 fF more, and we keep them, with the planted base-comb fault rewritten for the new row positions. The drawing with these pitches reads 230.9 fF at typical, 209.5 fF at fast, 253.9 fF at slow and 251.5 fF at cold (`signoff run signoff/pa_array.toml` in the clean-clone `.ci/run` of b358355), with DRC, LVS and the planted fault passing.

What remains is 18 fF inside the cells and about 21 fF between them, most of it in the 56 gaps of 3.95 um between collector strips, whose length the shared rings fix. The slow corner stays 3.9 fF over and the cold corner 1.5 fF over, so the row stays unmet until the budget or the network that sets it is revisited.
