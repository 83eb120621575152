# Calibration off centre by the power-down shift, and loose decisions at reltol 1e-3

Seen in the review of commit 7063dc8 (`make cal-mc VCC=1.2 TEMP=-20`, 30 samples on the merged extraction): the trim moved the mean error from -0.70% before trim to +1.98% after it, and 14 of 30 samples ended further from 6 mA than at code 16.

We split the held error into its terms with the cal bench's own figures (threshold_pct, the array current at which the comparator balances; pd_shift_pct, the rise of the array current when PD turns the replica off; lsb_pct). Runs:

- `signoff sim signoff/iseran_pa.toml cal --schematic --corner cold` with 30 samples, on the tree of commit 289f3e5 with the IREF diode moved into the mirror: mean after trim +0.94%, sigma 1.69%, worst 6.29% (sample 22, whose replica reads 5.1% low against the array). Across the samples pd_shift_pct was 1.07% with a sigma of only 0.04%, while threshold_pct averaged -0.29% with a sigma of 1.70%. The power-down shift is therefore the systematic term, and the threshold carries the random ones (replica against array, the mirrors, the comparator).
- The same bench without mismatch at every corner: threshold plus power-down shift 0.60% (typical), 0.91% (slow), 0.53% (fast) and 0.38% (cold). The shift grows where beta is low, from 0.30% at fast to 2.11% at slow, and the threshold, which R_rep against R_ref sets, only partly cancels it.
- The half cell adds half an LSB after the search, so the quantisation averages to zero over samples and adds nothing to the mean.

Two further faults turned up on the way:

- At the slow corner the search held code 18 with the array 3.3% high, because the fourth decision, at vrep - vref of +4.3 mV, went the wrong way. The cal deck ran at reltol 1e-3, which leaves a few mV of slack in the comparator's regeneration. At reltol 1e-4 the same run decides +5.4 mV high and -2.1 mV low, as it should, and holds code 17. The decks now run at 1e-4, which costs about 1.6 times the CPU time.
- The comparator's kickback through R_rep (1.5 kohm) and R_ref (6 kohm) was checked with a single decision after a long quiet time and the sources as in place: it offsets the decision by 0.4 to 0.6 mV (0.15 to 0.2% of the current) at slow and cold. We left it as it is.

Fix: R_rep is drawn 0.2 um (0.6%) longer than an R_ref unit, so the comparator balances 0.6% below 6 mA, which cancels the mean of threshold plus power-down shift over the four corners. What remains is the spread of the shift over the corners, from about -0.2% at cold to +0.3% at slow. The cal bench prints the signed error (iq_signed_error_pct), and the project rows calibrated_iq_worst_cold (worst of 30 at most 6%) and calibrated_iq_mean_cold (mean within 1%) hold the result; their figures are in the README's results run.
