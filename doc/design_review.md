# Design review

The plan was reviewed before any circuit was designed, and reviewed again later by reading the plan and the specification side by side. Each finding below names the failing case, its severity, the fix and the test or run that covers it. Results name the signoff run that produced them; "open" means the covering run does not exist yet.

## First review

| Finding | Failing case | Severity | Fix | Test or run | Result |
|---|---|---|---|---|---|
| R1 | Replica at a lower VCE than the array: at the cold corner a diode load leaves the replica at 0.25 to 0.5 V, so the array runs 3 to 4.5% above what the replica reports | serious | Sense amplifier holds the replica collector within 0.1 V of VCC through a wide HV PMOS; its 1:30 copy is held at the same VSD | cal bench without mismatch at every corner (replica VCE, systematic error); sense bench (phase margin) | open |
| R2 | Collector node holds about 190 fF of array, not 120 fF, so no open at 2f0 for 24 GHz | serious | Node budget 250 fF; output network derived with the array's full admittance; target \|Z(2f0)\| and \|Z(3f0)\| at least 2.5 Re Z(f0) | zload at every corner; pae at 24 and 30 GHz | open |
| R3 | Calibration budget did not close (8.6% against 8%) | serious | Replica is a full copy of the array; comparator designed to 1 mV sigma; quantisation counted at the landing codes | comparator bench (30 samples); cal bench with 30 mismatch samples at the cold corner | open |
| R4 | DAC half-span sat on the 30% row | serious | 31 fixed units and binary cells of 1 to 16 units (33.3%); gate switching | dac bench at every corner | open |
| R5 | Model fit underdetermined | serious | Fit from four to six drive levels at 24, 27 and 30 GHz, 27 GHz 3 dBm point held out | model bench at every corner | open: the model is not built yet |
| R6 | Calibration could run before the bias exists | serious | READY (IREF flowing) seen for 8 clocks; 8 clocks of settling per decision; level shifters low while VDD is absent | startup bench: each supply first, IREF after reset | open |
| R7 | Collector peak at the fast corner, 24 GHz | moderate | Budget 3.4 V, 2f0 impedance capped, base DC source under 300 ohms | pae at every corner at 24, 27 and 30 GHz | open |
| R8 | Headroom at the cold corner | moderate | Comparator VSG plus tail at most 0.7 V; DAC gate switching | cal bench at the cold corner | open |
| R9 | Top bench run time | moderate | Coarse TSTEP with truncation-error control; PAE read after 15 ns of drive and compared once with the pae bench | top bench CPU time | open |
