# Harmonic terminations short of the target with 64 devices

Seen in the zload bench at the typical corner, first network: at 24 GHz |Z(2f0)| is 10.8 ohm against Re Z(f0) of 15.2 ohm, a ratio of 0.7 against the target of 2.5. At 30 GHz |Z(3f0)| is 1.2 times Re Z(f0).

Cause: the array's collector node carries about 190 fF and a substrate loss that reaches 83 ohm in parallel at 88 GHz. An 88 GHz maximum with that capacitance needs about 14 pH of total shunt inductance, which shorts the fundamental. In place, the array's collector-base capacitance (about 112 fF) and its transconductance add a further conductance of roughly gm Cbc / Cin, about 1/15 S, whenever the base is not held at AC ground.

Second attempt: the collector-base neutralisation coil removes that feedback at f0 only. It is far off tune at the harmonics, where the feedback stays capacitive. With the networks fitted for gain, stability and efficiency at all corners, the zload bench at typical gives ratios of 0.65 (2f0, 24 GHz) and 0.38 (3f0, 30 GHz), and at most 1.2 at any corner. The bench finds no maximum above 35 GHz, and the network model shows |Z| falling to a minimum near 64 GHz.

Third attempt, in the network model built from the array's Y-parameters at the four corners (not run as a bench): a series LC from the base bus to ground as a harmonic short, refitted with a heavy weight on the two ratios. The fit moved the short out to about 96 GHz and reached ratios of 1.3 and 1.0 at typical, for 1.2 dB less gain and a fundamental load of 7 to 14 ohm. With a still heavier weight the ratios reach 2.6 and 2.3 at typical only because Re Z(f0) falls to 5 to 8 ohm, while |Z(2f0)| stays near 13 ohm, and S21 at slow falls to 6.2 dB. That meets the ratio but not the intent.

State: not met after three attempts. The kept network favours gain, stability and PAE, all of which now hold at every corner with margin. The smaller array of 48 devices is the fallback that would lower the node capacitance, and it is an architecture decision.
