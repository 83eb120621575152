# Code step settling with the DAC cells on the IREF diode's gate

Seen in the sense bench at the slow corner (23 Dec 2026) once the IREF diode and every DAC cell were built from one 10u/2u element: settle_ns was 477 ns against a wait of 400 ns, where the first cut, with short cells, had needed 390 ns.

The cells' gates, some 30 pF in all, hung on vgref, and only the 50 uA diode's 1/gm held that node, a time constant near 66 ns. Each cell switched on dumped its gate charge onto vgref, and the IREF copy that sets vref moved with it, so vref settled as slowly as vrep.

We gave the cells a gate line of their own (vgcell), held by a diode at three times IREF that is fed from vgref by a cascoded copy and an NMOS mirror. vgref then carries only the diode, its twin in the mirror and the small copies, and no longer moves at a code step. The next run gave 411 ns at slow, now set by the two loops of the mirror. We then doubled the sense amplifier's current and cut the cascode amplifier's compensation from 4.5 pF to 3 pF, which gave 240 ns at slow, but the cascode loop's phase margin fell to 43.7 degrees at fast. With 3.7 pF the sense bench printed settle_ns of 199 (typical), 239 (slow), 247 (fast) and 232 (cold) ns, and phase margins of at least 70 degrees (sense loop) and 52 degrees (cascode loop). Settling is now judged in the cal bench, on vrep - vref ahead of each decision with the comparator in place, and the logic's wait went from 8 to 12 clocks. The cal bench at slow reads 263 ns against a wait of 598 ns from the code step, and 272 ns at fast, with at most 1.4 uV left at any decision.
