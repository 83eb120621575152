# Planted DAC fault that no longer reached the simulation

Seen in the clean-clone run of commit 34eab64: the planted DAC fault (a fixed cell of the wrong size in circuit/bias_dac.sp) ended in an error, not a caught fault. With the drawn DAC in the models configuration the benches simulate its extraction, and signoff refused the extraction because it no longer matched the patched schematic.

Fix: the planted fault is now a slip made in both views, the fixed cell's gate taken from the IREF diode's line vgref in place of the cell line vgcell, in the schematic and in the layout script. The fault entry redraws and re-extracts the DAC with `make layout` before the dac rows run, and dac_span catches it at every corner (from -1.65% at slow to 13.9%, clean-clone CI run of commit e22bc65).
