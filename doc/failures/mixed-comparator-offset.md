# Comparator offset three times its design value

The first comparator had a 4 um / 0.5 um tail and a 32 um / 0.5 um input pair. The comparator bench at typical with 30 mismatch samples gave an offset sigma of 2.83 mV against the 1 mV design value, just inside the specification's 3 mV.

The input pair alone accounts for 0.8 mV, so we measured how the latch devices refer to the input. The latch-step figures below come from a deck that is not in the repository, so they are not reproduced here; the offset sigmas are comparator bench runs. A 10 mV step in series with one latch gate moved the offset by 4.2 mV for the NMOS pair and by the same for the PMOS pair, a preamplifier gain of only 2.4. The wide tail held the pair's sources near vdd, so the pair ran in strong inversion at a low gm/Id, and the latch nodes reached the NMOS threshold with little differential signal.

We made the tail 1 um / 1 um. It now sets the current, the pair's VSG drops to 0.48 V at typical, and the same test gives 1.1 mV (NMOS) and 1.6 mV (PMOS) for a 10 mV step, a gain of 6 to 9. The offset sigma over 30 samples at typical fell to 1.03 mV. The decision still takes 5.8 ns at typical and 7.8 ns at the cold corner with 0.33 V inputs, well inside the 25 ns clock high time.
