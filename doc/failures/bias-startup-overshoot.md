# Array current overshoot on a slow VCC ramp

Seen in the design review's start-up run of the first circuit, with VDD up, IREF on and VCC ramping over 20 us while RST_N is low: the array current peaked at 12.2 mA near VCC 0.96 V at typical and 11.9 mA near 1.05 V at the cold corner, above 8 mA for about 1.5 us, and the VCC current peaked at 26.8 mA.

The IREF diode sits under a cascode whose gate is at ground, so the stack needs one diode VSG plus one cascode VSG, close to 1 V, before it can carry the host's 50 uA. Below that the host's sink pulls the IREF pin, and vgref with it, down to its own compliance. Every PMOS whose gate is on vgref then turns fully on. The DAC cells were on vgref, so they passed as much current as their VSD allowed, and the reference group and the array followed them until VCC was high enough for the diode to take control again.

The cells now hang on their own gate line, which is fed from vgref through a copy that has the same cascode as the diode. While the diode's stack is starved the copy is starved too, so the line's sink carries no more than the diode and the cells cannot run ahead of IREF. The cal bench's sequence 6 repeats the review's case and prints the array's peak current before the first decision (iq_peak_ma). At typical (23 Dec 2026) it reads 6.38 mA, the level of code 16 after the ramp, with 14.5 mA from VCC, and the calibration then ends 0.36% from 6 mA. At the cold corner it reads 5.93 mA and 13.6 mA, and the calibration ends 0.85% from 6 mA.

READY still rises before VCC is in range, because it reports that IREF's copy conducts, so the port rule that RST_N stays low until VCC and VDD are in range still stands.
