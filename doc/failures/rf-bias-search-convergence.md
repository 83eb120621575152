# Operating point lost at one code of the RF benches' bias search

Seen in the psweep bench at the typical corner (2026-12-23): at the fifth trial code of the search, dynamic and true gmin stepping, source stepping and the transient operating point all failed. The search then read the array current of the previous trial and went on, and the sweep printed a peak PAE of 0. A copy of the pae deck with the same bias circuit showed the same failed operating point and still printed a code, so the failure was silent in every RF bench.

Cause: with PD high the replica, the sense amplifier and the reference branches are off, and some of their nodes are held only by off devices. Which code fails moves with small changes of the netlist (the drive source, the saved vectors, the bias circuit's sizes).

Fix: the shared bias search now sets the array current to -1 before each read and stops with an error when no new value arrives, and it adds a 1 Tohm shunt at every node (rshunt). With the shunt every trial converges in the psweep and pae decks, and the sparams and zload benches give the same figures as without it (S21 at 27 GHz 9.75 dB, ratio_2f0_24g 0.68 at typical).
