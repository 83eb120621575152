# RF path unstable below the band with the parallel load returned to VCC

Seen in the sparams bench at the typical corner: with L2 and C1 of the parallel load returned straight to the VCC pin, mu fell to 0.38 at 17 GHz and stayed below 1 from 13 to 21 GHz, with K at 0.80. The benches drive VCC from an ideal source, so the decoupling capacitor was shorted out.

Cause: below the band the parallel load is a plain inductance of about 75 pH to ground, so the collector sees an inductive load. Through the array's collector-base capacitance (about 112 fF) that gives the base a negative conductance near 17 GHz.

Fix: the parallel load now returns to a local rail inside pa_output, fed from VCC through a 100 pH supply strap and held by a 3.1 pF decoupling capacitor plus a 2 ohm rppd in series with 6 pF. The series RC makes the rail resistive below the band without any DC drop. The sparams bench at typical then gave K at least 1.16 and mu at least 1.006 from 1 to 90 GHz, and S21 fell by 0.3 dB.

The decoupling and its damper later moved to the VCC pin of the RF path, and the damper grew to 5 ohm and 30 pF to hold a 1 nH package lead (see the note on stability with a flat-Q coil model).
