# Stability lost with a coil model of flat Q

Seen in the sparams bench (2026-12-23) after the coil model was changed from a fixed loss that peaked Q at 27 GHz to a winding resistance plus a skin-effect ladder that holds Q near 15 from 4 to 90 GHz. The circuit was otherwise unchanged.

| Case | Corner | Least K | Least mu | Where |
|---|---|---|---|---|
| Ideal supply, Q 15 | typical | 1.15 | 1.0004 | 1 GHz |
| Every coil at Q 25 | typical | 0.90 | 0.990 | 20.5 GHz, mu under 1 from 1.5 to 21.5 GHz |
| VCC lead of 1 nH and 0.1 ohm | typical | 0.50 | -0.91 | 1 to 1.5 GHz |
| Every coil at Q 25 | fast | 0.96 | 0.996 | 22 GHz |
| VCC lead | fast | 0.83 | 0.999 | 1 GHz |

Cause: below the band the old model's coils carried several times the loss of a real spiral, and that loss was the damping. The rail's 2 ohm and 6 pF damper cannot hold the rail resistive at 1 GHz behind a 1 nH lead, so the collector sees an inductive load and the base a negative conductance through the collector-base capacitance. At the fast corner with low-loss coils the neutralisation tank lifts the gain near 22 GHz.

Fix, all in real resistors:
- VCC pin damper of 5 ohm rppd in series with 30 pF, beside the 3.1 pF decoupling.
- Feed bypass raised from 3 to 20 pF and the choke's rppd lowered from 50 to 30 ohm, so the base sees about 30 ohm down to 1 GHz.
- A 4 ohm rppd in series with the neutralisation coil.

The sparams bench (2026-12-23, all four corners) then gives K of at least 1.26 and mu of at least 1.0004 in all four cases (ideal supply, VCC lead, Q 10, Q 25), the least of each at the fast corner with every coil at Q 25. S21 at 27 GHz is 9.71 dB at typical, 7.65 dB at slow, 10.91 dB at fast and 9.48 dB at cold, and S11 from 24 to 30 GHz stays under -10.5 dB at every corner.
