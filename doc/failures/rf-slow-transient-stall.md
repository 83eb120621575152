# Large-signal run stalls at the slow corner with the last input retune

Seen in the pae bench at the slow corner, 24 and 27 GHz, 3 dBm: with the input network retuned for S11 below -10 dB at every corner (base resistor 3.4 ohm, DC block 1.68 pF, neutralisation coil 359 pH), the 27 GHz run had not finished after 16 minutes and the 24 GHz run after 7 minutes, where the network before it takes about 75 s a run. The typical corner ran normally, and the sparams bench gave S11 of -10.5 dB at slow with every other figure close to the kept network's.

Cause: not found. The run log shows gmin stepping at the operating point and a warning that the base resistor's voltage exceeds its model's vmax, both of which the kept network shows as well.

Fix: we kept the previous network (base resistor 3.1 ohm, DC block 1.97 pF, coil 367 pH), whose pae runs finish at every corner and frequency. Its S11 misses -10 dB at slow by 0.15 dB, which the stretch row prints.
