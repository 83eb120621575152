# HV PMOS mirror mismatch above its budget

The first cut's estimate of the sense and IREF mirror mismatch was 0.68% sigma against a budget of 0.4%. The cascode amplifier's folding sources and output mirror ran at a higher gm than its input pair, which put its offset near 0.8 mV, or 0.6% of copy current. The IREF diode was 31 elements of 4u/1u, 124 um2, about 0.4 mV sigma at a gm/ID of 11.

We enlarged the input pair to 200u/10u, biased the folding sources in strong inversion from their own diode and cut the folded current to 8 uA, which puts the amplifier near 0.3 mV sigma. The IREF diode is now 620 um2 at a W/L of 155, with a twin of the same size as the copy, 50 uA into a 6 kohm R_ref made of four R_rep units in series.

The first 30-sample run of the sense bench at cold with these sizes still gave a threshold_error_pct sigma of 1.37%. The kit draws an absolute length error of 3 nm for every MOS instance, shared by its m copies, which is 0.6% of the current of an L = 0.5u device. The sense device was one instance with m=30 and the copy one instance, so their ratio carried about 0.85% sigma from length alone. We split the sense device into 180 instances and the copy into 6 of the same 28u/0.5u element, and the IREF diode and its copy into four instances each. A trial with copy instances narrower than the sense instances cut the spread to 0.53% but moved the threshold by -0.5 to -0.8%, so both now use one element.
