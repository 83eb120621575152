# Short drive reads PAE high at 24 GHz

Seen in a copy of the pae deck at the typical corner (2026-12-23), run once with 20 ns of drive and read over two 1 ns windows of whole periods, one ending 3 ns into the drive as the bench now reads it and one ending at 20 ns. That copy is not in the repository, so this table is not reproduced from it:

| Frequency | PAE, window ending at 3 ns | PAE, window ending at 20 ns | Difference |
|---|---|---|---|
| 24 GHz | 19.63% | 19.42% | 0.21 points |
| 30 GHz | 32.84% | 32.87% | 0.03 points |

At 30 GHz the short drive agrees within the 0.05 points that the bench's run time was planned on. At 24 GHz it reads 0.21 points high. An earlier network with a 3 pF feed bypass gave 20.60% against 20.54% at 24 GHz, 0.07 points.

Cause: at 24 GHz the array draws about 51 mA under drive against 29 mA at 30 GHz, so it heats most there, and the array's thermal time constant of about 5 ns is not over at 3 ns. The collector current and the gain are still moving when the short window is read.

Fix: none yet. The pae bench keeps the 3 ns drive, which takes about 105 CPU seconds a run against about 600 for 20 ns, since the error is small against the PAE rows' margins (19.6% against 12% at 24 GHz, typical). A drive of about 8 ns would cover the thermal settling, at about two and a half times the run time.

The pae deck now takes the drive length as a parameter. With the drawn core, the full run of commit e22bc65 (3 ns) against `signoff sim signoff/iseran_pa.toml pae --corner typical --at freq=24e9,30e9 --at t_drive=20n` on the same circuits gives 20.31% against 20.11% at 24 GHz and 30.93% against 30.85% at 30 GHz, 0.20 and 0.08 points apart. A 20 ns run takes about 6 CPU minutes.
