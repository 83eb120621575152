# Operating point lost with a cascoded cell-line diode

Seen in the sense bench at typical (23 Dec 2026, first run with the DAC's own cell line): the code search stopped at one of its operating points with gmin stepping, source stepping and the transient operating point all failing, and every figure of the run came out empty. The slow, fast and cold runs converged.

The cell line's diode then had a cascode with its gate at ground, the same as the IREF diode's, so that it sat at a VSD close to the cells'. We did not find the exact cause. The line node then hangs between that cascode and the NMOS sink, both of high impedance, and the failures went with the cascode.

We removed that cascode and kept the one on the line copy, and the sense bench converges at every corner. The diode's higher VSD lowers the cells' current by about 2%, which the line copy makes up with 86 elements in place of 84. The dac bench reads a reach of at least 33.3% at every corner after the change.
