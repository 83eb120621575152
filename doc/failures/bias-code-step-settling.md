# Code step settling beyond a decision's wait

Seen in a transient of a code step from 16 to 24 at the cold corner with the first cut: vrep took 395 ns to come within 0.1 mV of its final value, against a wait of 400 ns per decision.

Four causes stacked up. The DAC's 1u pass gates slewed a cell's gate from VCC to vgref in about 250 ns. The 1u pass gate in front of pgate left 7 pF of copy and amplifier gates with a time constant of a few hundred ns behind vgref. The sense loop crossed unity at 1.8 MHz, so its tail had a time constant near 90 ns. The cascode amplifier's 80u/20u output mirror put a pole near 0.5 MHz, and its doublet left a slow tail.

We scaled the DAC pass gates with the cell size (1u to 16u), widened the pgate pass gate to 20u, moved the sense amplifier's folding sources to their own bias and tripled its current, took the cascode amplifier's mirror to 30u/6u at 8 uA with 4.5 pF of compensation, and cut the amplifiers' input resistors from 1 kohm to 270 ohm. The sense bench now prints settle_ns of 260 ns at cold, 295 ns at typical and 227 ns at fast. The slow corner (85 C) needs 390 ns and still has almost no margin to the 400 ns wait.
