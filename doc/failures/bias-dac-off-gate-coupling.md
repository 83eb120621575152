# Slow off steps on the compact DAC's gate lines

Seen in the cal bench at the cold corner with both bias blocks drawn (`signoff sim signoff/iseran_pa.toml cal --corner cold --samples 0 --at f_clk=20e6`, 23 December 2026, commit 00d8c02): settle_ns was 292.9 ns, against 261.6 ns with every block on its schematic. The worst step was the one that turned bit 3 off and bit 2 on.

We saved the bias nodes in a copy of the deck. After that step vgcell stayed 1 to 2 mV above its final value from 75 ns to 200 ns, and the array current was 1.4% short of its final value 150 ns after the step. Every other node of the DAC had settled by then.

Cause: a cell's gate is lifted from vgcell to VCC by its 1u/0.45u off switch, which at cold took 170 ns to bring bit 3's gate within 0.1 V of VCC, and longer for bit 4. In the compact drawing the gate lines run side by side on Metal3 across every row of the array, with 120 to 145 fF from each line to the next (and 115 fF from gate0's line to vgref). For as long as an off gate rose, its line drove current through that coupling into the gate lines of the cells that stay on, and through their pass devices into vgcell. The schematic has none of this coupling, so there the slow rise cost only the off cell's own tail.

A step bench of the DAC alone (ss at -20 C, the IREF diode stack at 50 uA, output held at 0.8 V, bits switched with 2 ns edges) shows the same thing. Times are to 0.03% of the final current, about the settling band of vrep - vref:

| Step | Schematic | Drawn, 1u off switches | Drawn, scaled off switches |
|---|---|---|---|
| 24 to 20 | 124 ns | 297 ns | 121 ns |
| 16 to 8 | 276 ns | 452 ns | 102 ns |
| 16 to 24 | 115 ns | 125 ns | 123 ns |

The step from 16 to 8 comes whenever the first decision rejects bit 4, as in mismatch samples that calibrate below code 16 at cold.

Fix:

- Each off switch is a quarter of its pass device (1u, 1.5u, 3u, 6u and 12u for bits 0 to 4). Bit 3's gate now reaches VCC - 0.1 V in 35 ns, and the coupled charge arrives as a short kick that the line diode takes back as it does on an on step.
- In the switch row the joining well between neighbouring PMOS now covers the height that both wells share, since switches of different widths no longer have the same well (drc NW.b found four notches at first).

The block still passes drc and lvs at 17,453 um2, with dac_dnl at 0.036 LSB (`signoff run signoff/bias_dac.toml`). With both blocks drawn the cal bench at 20 MHz now gives settle_ns of 277.3 ns at cold and 287.3 ns at slow, and four mismatch samples at cold (`--samples 4`) gave 275.2 to 277.6 ns. At slow the tail is set by the cascode amplifier's loop in the mirror (cdrain and cgate), which was 3.4 mV off on cdrain 150 ns after a step, and the slow corner's figure is the same as before the change. Typical is unchanged at 285.9 ns.

The fast corner went the other way, from 261.5 ns to 305.8 ns (wait over settling 2.28). The same cascode loop sets its tail, and the first step (16 to 8), which the weak off switch used to slow down, now reaches the copy in under 100 ns and kicks cdrain by 25 mV instead of 13 mV. The next gain is in that loop, not in the DAC.
