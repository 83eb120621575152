# Array current moves at power-down

Seen in the sense bench of the first cut: with the code held, raising PD lifted the array current by 0.31% (fast) to 2.1% (slow), because the replica's base current leaves the reference node. Once the bench fed the array through the RF path's own choke and 50 ohm damping resistor, the array also sat 1.2 to 1.9% below the replica during the search, since its base current crosses 52 ohm that the replica's does not.

Both terms are base current times a resistance, so both scale with 1/beta. Removing the replica's base current raises the reference node by that current times the reference group's 1/gm, about 30 ohm, while the array's extra feed resistance lowers the array's base by the same current times that resistance. We shortened the array's feed resistor from 100 to 80 ohm so that the array path carries about 30 ohm more than the replica's, and the two terms cancel at every corner, not only at the mid value of beta.

The array current left by calibration (calibrated_error_pct) was then -0.19% (cold), +0.09% (typical), +0.45% (slow) and -0.05% (fast), while pd_shift_pct stays 0.3 to 2.1%. The balance rests on the RF path's damping resistor.

When the RF path's damping resistor went from 50 to 30 ohm, the sense bench (23 Dec 2026) read calibrated_error_pct of 1.94% at slow and 1.08% at cold. We lengthened the array's feed resistor to 100 ohm, the same as the replica's, so the array path again carries about 30 ohm more, and the next run read 0.59% (typical), 0.87% (slow), 0.54% (fast) and 0.38% (cold).
