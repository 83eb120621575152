# Rapp curve on the AC gain cannot reach the driven gain

Seen in the drive runs of the model bench at typical (`make model-sweep CORNER=typical` on the working tree of f9442b2). Below compression the gain under drive stands above S21 of the AC run at the held code. At -9 dBm it reads 8.49, 10.03 and 7.71 dB at 24, 27 and 30 GHz against S21 of 7.28, 9.45 and 7.62 dB, and at -3 dBm it reads 9.68, 10.70 and 8.14 dB. A Rapp curve never rises above its small-signal gain, so a plain curve on S21 could not pass near these points. At 24 GHz and 3 dBm it can give at most 10.28 dBm against the 11.79 dBm of the transistors.

Cause: the array idles at 6 mA, 94 uA a device, where its gain rises steeply with current. S21 at 27 GHz reads 7.37 dB at code 0 (3.91 mA) and 10.92 dB at code 31 (8.89 mA). Under drive the junctions rectify and the VCC current rises from 7.16 mA to 11.8 mA at -9 dBm and 29.9 mA at 0 dBm (27 GHz), so the stage expands before it compresses.

Fix: the linear gain of the Rapp curve follows the DC current, G = G0 (1 + dI/Iq)^x. G0 is still S21 of the AC run, dI is the fitted growth of the VCC current and x is a fitted expansion exponent (0.38, 0.24 and 0.16 at 24, 27 and 30 GHz at typical). The fitted output power then lies within 0.16 dB of every drive point, and the model's PAE at 27 GHz and 3 dBm, which the fit never sees, lies 0.86 points from the transistors' 29.14%.

A smoothness fitted at each frequency on its own ran onto its upper bound at 30 GHz at the slow and cold corners, where 6 dBm compresses the gain by only 0.35 dB from its peak. The three frequencies now share one smoothness, since the knee is the collector's at every frequency.
