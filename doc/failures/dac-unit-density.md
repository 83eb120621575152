# DAC unit of two elements lost the reach at slow and cold

Seen in the dac bench on the schematics (`signoff sim signoff/iseran_pa.toml dac --schematic --samples 0` at all four corners, 23 December 2026, uncommitted tree with the IREF diode in the mirror and the line sinks at 20 um fingers). To halve the DAC's elements we tried a unit of two 10u/2u elements in place of four, with the cell line at 14 elements, so that each element ran at 10.8 uA instead of 5.4 uA.

| Corner | Reach, four elements a unit | Reach, two elements a unit |
|---|---|---|
| typical | 36.2% | 37.2% |
| slow | 32.7% | 24.3% |
| fast | 33.3% | 34.0% |
| cold | 37.2% | 25.1% |

Cause: at code 31 the cells see 0.45 V of VSD at slow and 0.35 V at cold. At twice the current density their overdrive is about 1.4 times higher, they leave saturation, and the unit falls from 0.419 to 0.390 of IREF at slow, which takes the reach above 6 mA below 30%.

Fix: the unit stays at four elements at 5.4 uA each. The compact drawing saves area with shared diffusion and one guard ring for each row instead.
