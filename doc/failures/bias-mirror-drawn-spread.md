# Mirror spread of the drawn block above its budget

Seen in `signoff sim signoff/bias_mirror.toml mirror --corner cold -j 2` (benches/mirror_mismatch.sp, 30 samples, drawn and extracted block with every finger its own instance, 23 December 2026, uncommitted tree). The held current moved by the two mirrors has a sigma of 0.62% against the budget of 0.4%. The sense-to-copy ratio alone gives 0.475% and the IREF ratio 0.367%, and the cascode amplifier holds the copy's VSD to the sense device's with 0.35 mV sigma.

Magic extracts every finger of a multi-finger PCell as its own device, so a finger carries its own 3 nm length draw, just as a separate element does. The sense device and its copy therefore stayed at 180 and 6 fingers of 28u/0.5u. Wider copy fingers would cut the number of draws but not their size. Narrower copy fingers would need no more area, but a 14u finger carries 0.8 to 1.5% more current per micron than an 84u one over the corners, which is a systematic error larger than the spread it removes. The IREF diode and its copy became eight 35u/2u fingers each in one common-centroid row, which keeps their gate area and adds little length error at L = 2u.

The terms that remain do not depend on the drawing:

- The copy's 84 um2 of gate gives about 0.5 mV of threshold spread, and at a VSD of 0.1 V the copy's current moves about 0.7% per mV.
- The cascode amplifier's offset moves the copy's VSD, about 0.8% per mV.
- The IREF diode's size is tied to the DAC's cell line, whose 10u/2u elements must share its current density.

The fix needs the copy's area raised (a copy ratio below 1:30 with R_rep scaled to match), the cascode amplifier's input pair and folding sources enlarged, and the IREF copy made larger than the diode with R_ref scaled down. Each of these adds area against the block's area row.
