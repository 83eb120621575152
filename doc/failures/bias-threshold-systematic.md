# Calibration threshold 0.5% above 6 mA

Seen in the sense bench of the first cut at typical and cold: the comparator's inputs were equal with the replica at about 6.03 mA. The copy's VSD sat 0.33 mV (typical) and 1.2 mV (cold) below the sense device's, which moves the triode copy's current by 0.8% per mV, and the IREF copy ran at 1.0 V of VSD against its diode's 0.8 V at typical.

The cascode amplifier's NMOS output mirror had its diode side at 0.75 V and its output at the cascode gate, 0.28 V at cold, so the two halves carried different currents. We now drop the diode side through an NMOS (xmatch) whose gate is the held collector, one cascode VSG above the output, so that both halves of the mirror sit at the same VDS at every corner. The IREF diode and its copy both get a PMOS cascode with its gate at ground, so both see the same VSD.

The threshold now lies within 0.06% of 6.000 mA at all four corners (sense bench, threshold_error_pct), and the copy's VSD error is under 0.11 mV.
