# Gain spread over the corners: slow short of gain, fast unstable

Seen in the sparams bench: S21 at 27 GHz is 6.36 dB at typical, 4.18 dB at slow, 5.56 dB at cold and 8.30 dB at fast. At fast, K falls to 0.88 and mu to 0.51 near 20 GHz. The pae bench at 27 GHz and 3 dBm gives 20.2% PAE at typical, 14.8% at slow, 18.2% at cold and 24.1% at fast.

Cause: at the 6 mA quiescent point the array's maximum stable gain is only about 10 dB at 27 GHz (9.1 dB at slow, 11.4 dB at fast), set by gm against a collector-base capacitance of 102 to 124 fF over the corners. Its unilateral gain is 15 to 21 dB, so the feedback capacitance, not the device, limits the stage. The input and output networks and the base resistor spend about 4 dB of the stable gain at typical, and the damping that holds typical, slow and cold stable runs out at fast, below the band.

Fix: a 367 pH coil in series with a 4.0 pF DC block now runs from the collector bus to the base bus, in pa_rf. It tunes out the collector-base capacitance near 27 GHz, so the stage is close to unilateral in the band. With the DC block it forms a series resonance near 4 GHz, where it acts as a low-ohm shunt feedback and keeps the stage stable below the band. Both matching networks were then re-derived from the array's Y-parameters at all four corners at once (6 mA, emitter strap included), with the cap_cmim corner spread of 10% in the fit. The base resistor fell from 4.0 to 3.1 ohm.

At 6 mA the sparams bench now gives S21 at 27 GHz from 8.35 dB (slow) to 11.93 dB (fast), and K at least 1.25 and mu at least 1.0025 from 1 to 90 GHz at every corner. Mu is least at 1 GHz, where both ports are blocked by series capacitors. The pae bench at 27 GHz and 3 dBm gives 30.2% at typical, 30.6% at slow, 27.7% at fast and 32.3% at cold.
