# Multi-finger devices kept one extracted instance for each finger

Seen in `signoff extract signoff/bias_dac.toml bias_dac` on the compact drawing (23 December 2026, uncommitted tree). The DAC was redrawn as one multi-finger generator device for each row, to bring the extracted netlist from about 570 MOS instances to under 80. The netlist held 416 instances (374 PMOS, 42 NMOS), 20 of them dummies with every terminal on vcc or vss.

Cause: Magic extracts every gate region as a device of its own, so a device of nf fingers becomes nf instances of one finger each. A scratch test of one sg13_hv_pmos with w 10, l 2 and nf 4 gave four instances. LVS is not affected, because netgen merges the parallel fingers before it compares sizes. The unit of 10u/2u cannot grow, because it must equal the mirror's IREF diode element, and a unit of two elements lost the reach (dac-unit-density note).

Partial fix: the line copy is now a twin of the IREF diode (28 elements and a 40 um cascode) and the NMOS sink multiplies by three, in place of a copy of 86 elements and a 1:1 sink. The netlist holds 346 instances (312 PMOS, 34 NMOS), 16 of them dummies, and the block is 17,453 um2.

Status: open. One instance for each group of fingers that share a row and a role would give 69 instances (32 in the array, 2 sinks, 1 cascode and 34 switches). Only an extraction that joins the fingers of one drawn device can give that.
