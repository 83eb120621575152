# Mismatch runs stop behind a transmission line

Seen in a first version of the mismatch bench at the fast corner, 27 GHz, 3 dBm, on the schematic (runs /tmp/rf/m1 to /tmp/rf/m4 of `signoff sim ... mismatch --corner fast --schematic --samples 0`). The antenna was 100 ohm behind a lossless 50 ohm line (ngspice `tline`) whose delay set the phase of the 2:1 reflection. Runs stopped with "timestep too small" in the array's VBIC instances while the collector sat at 0.07 to 0.1 V with the base near 0.93 V, deep in saturation. Which phases stopped changed with every setting and with every small change of the bias circuit:

| Transient settings | Phases of eight that stopped |
|---|---|
| gear, as in the pae bench | 1 of 2 run (phase 0 at 0.46 ns) |
| trap | 5 |
| trap, gmin 1e-9 | 2 |
| trap, gmin 1e-9, abstol 1e-7 during the transient | 5 |

Single runs of the stopping phases with itl4 100, trtol 1, cshunt 1e-17 F, reltol 1e-3, gmin 1e-10 with abstol 1e-10, a maximum step of a hundredth of a period, or self-heating off stopped as well. pivrel 0.1 carried phase 90 through and stopped phase 45, and KLU stopped the bias search's operating point. The "temperature limiting function received NaN" message in these logs comes from the operating point of devices that are off and is not the cause.

Cause: not found inside the model. The same circuit with the line replaced by the resistor it presents at f0 (100 ohm for phase 0, 25 ohm for phase 180) ran to its end on the pae bench's settings, where the line version had stopped in every setting tried at phase 0. The line's delayed terms in the Newton iteration are the likely trigger, since every stop was in the array and the pae bench at 50 ohm has never stopped.

Fix: the bench builds each phase's load from a resistor with a series coil or capacitor that gives the 2:1 reflection at f0, and keeps the pae bench's settings (gear, reltol 1e-4). All eight phases then ran to their end at the fast corner (run /tmp/rf/m5, 3 ns drive, peak 3.05 to 3.29 V; run /tmp/rf/m7, the bench's 2 ns drive, peak 3.06 to 3.32 V), and so did every phase of the rating search at 6.5, 7 and 7.5 dBm. A run that still stops prints no figure, so its row reads as not measured. The harmonics now see the coil or capacitor rather than the line's periodic impedance.
