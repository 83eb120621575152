# Benches on the extracted core: slow transients, failed operating points, lost probes

Seen when the drawn DAC and mirror first entered the models configuration (23 December 2026, before commit 34eab64):

- The pae bench took 4 to 6 CPU minutes a run against 1 to 2.5 on the schematic (12 runs, 65 CPU minutes), because Magic's extraction writes every one of the DAC's 360 elements and the mirror's sense array as a device of its own, about 1,100 MOS in all.
- The dac bench's operating point failed at the fast corner (gmin and source stepping and the transient operating point all failed at a replica device), while the schematic converged.
- The sense bench's replica current, read as the sum of `@q.xmirror.xreplicaNN` collector currents, no longer existed, because extraction renumbers the devices. Every run of the bench was void.

Fixes:

- `make layout` merges the extraction's parallel MOS elements into one instance with m and drops the shorted dummies (tools/merge_parallel.py). The models configuration simulates that netlist through signoff's `extracted` key. The dac bench reads 36.206% at typical and the pae bench 28.336% at slow on either netlist. A pae run on the merged netlist takes about 1 CPU minute.
- The configuration puts a 1 Tohm shunt on every node (rshunt), which brought the fast operating point back with the same figure as the schematic (33.32%).
- The sense bench no longer reads the replica current. It keeps the loop margins, the VSD figures, the power-down shift and the feed resistance. The threshold interpolation that gave the mirrors' mismatch term went with it and has no replacement yet (signoff/pending).

## The merge collapsed the mismatch draws

The kit draws its 3 nm W and L errors once for each instance, whatever its m, and scales only the threshold and mobility draws with 1/sqrt(m). The merge above turned 180 separate sense elements into one m=180 instance, the copy into m=6 and the IREF diode and its copy into m=28 each, so the mismatch runs again carried the full length error of a single element. Cold corner, DC decks, sigma of the calibrated current, merged against unmerged: sense against copy 0.90% against 0.47%, IREF mirror 0.43% against 0.32%.

Fix: the mirrors whose ratios set the calibrated current keep their own draws. The compact DAC and mirror (redrawn as multi-finger rows) still extract as several hundred devices, since Magic writes every finger as a device of its own, and simulated finger by finger a pae run at slow took 4.5 minutes against 2.1 with only the mirrors' fingers kept and about 1 merged. tools/merge_fingers.py (which replaces tools/merge_parallel.py) therefore merges parallel fingers as before, except those on the gates sgate, vgref and pgate (the sense device and its copy, the IREF diode and its copy). These keep one instance a finger up to 18 a net group, and the sense device's 180 fingers become 18 instances of ten, which adds about 0.02% to the sigma of the sense-to-copy ratio. The DAC's cells merge, since their spread moves the code steps, which the trim absorbs, and the DAC's own rows judge its steps on signoff's extraction finger by finger.
