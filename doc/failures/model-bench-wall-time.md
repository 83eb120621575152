# Model bench held CI past its 30 minutes

Seen in the clean-clone `.ci/run` of 4157bcf, which passed but took 43 minutes of wall time and 156 CPU minutes. The model bench ran its gain deck, one drive deck of twelve levels and the check run one after another, about 10 minutes a corner. Under its planted fault signoff reran the bench two corners at a time, so the fault check alone took 21 minutes.

Fix: the block runs are independent, each with its own search for the held code, so the bench now starts them side by side, one ngspice thread and one work folder each, with one drive deck a frequency. At typical the figures are unchanged to the last printed digit and the bench takes 3.2 minutes of wall time for 9.6 CPU minutes. The clean-clone run of 686bfbf took 27.5 minutes, and that of b358355 24.4 minutes for 157 CPU minutes, with the slowest run, the model bench at fast, at 7.4 minutes against its 30-minute limit.
