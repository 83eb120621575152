# Bias collapse under drive through the base choke

Seen in the pae bench at 27 GHz, typical corner: with 3 dBm available the gain was -3.3 dB and Pout -0.3 dBm, and the array drew only 7 mA. The average of the reference node fell from 0.79 V to 0.63 V.

Cause: the 400 pH choke (68 ohm at 27 GHz) fed a node of about 85 ohm (the feed rppd and the reference diodes), so about 0.8 V peak to peak reached the reference group. The diodes rectified it and the array's bias fell with the reference.

First fix: an 800 pH choke with a 20 ohm plus 3 pF snubber at the feed end. It isolated the reference but left an inductive termination at the base, and the sparams bench at typical gave mu 0.04 at 16 GHz.

Fix kept: a plain 3 pF bypass at the feed port of pa_rf, a 400 pH choke and a 50 ohm rppd between the choke and the base bus, which damps the choke below the band. The feed now swings about 40 mV peak to peak. At typical the pae bench gave 20.2% PAE and 10.2 dBm out at 27 GHz, and the sparams bench gave K at least 1.09 and mu at least 1.006.
