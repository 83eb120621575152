# Settling over half the decision wait on the drawn DAC

Seen in the startup bench at the slow corner with the drawn core (23 December 2026, before commit 34eab64): vrep - vref settled to 0.1 mV in 312 ns after a code step, against the 300 ns that half of the 12-clock (600 ns) wait allows. The schematic gave 263 ns.

Cause: the extracted DAC adds about 1.6 pF on the cell line vgcell and 0.65 to 1 pF on each cell's gate, which the schematic did not carry.

Fix: the logic waits 14 clocks (700 ns) before each decision, 2.2 times the slow corner's settling. The search takes 0.5 us longer, and the cal and top benches' stop times moved with it. The project row holds the settling at half the wait (350 ns).
