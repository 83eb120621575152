# Gradient case: the array warmer than the replica

The replica sits against the array in the core floorplan (layout/core.tcl), but a thermal gradient across the core still leaves the array warmer or cooler than the replica. The trim reads only the replica, so any temperature difference between them passes straight into the held current.

We warmed every device of the array 0.5 K above the rest of the core (tests/cases/gradient_array_warm.patch, which sets dtemp on the array's 64 instances) and ran the calibration at the cold corner, on the schematic, on commit 47040a1:

    signoff sim signoff/iseran_pa.toml cal --schematic --corner cold --samples 0 --at f_clk=20e6

once on the tree as committed and once with the patch applied to a copy.

| Case | Held code | Error before trim | Error after trim |
|---|---|---|---|
| array at the core's temperature | 16 | -0.70% | +1.56% |
| array 0.5 K warmer | 16 | +0.92% | +3.21% |

The held current moves by 3.3% for each kelvin by which the array runs above the replica at the cold corner, and the trim removes none of it. With 0.9% allowed for all systematic terms of the calibration, the array and the replica must stay within about 0.3 K of each other, which is why the replica's edge of the mirror faces the array.
