# Comparator noise read at the wrong operating point

The first noise estimate held the latch in evaluation with equal inputs and ran .noise at that balance point. The comparator bench at typical printed 5.5 mV rms, more than five times the offset.

At that balance point the tail limits the current to 18 uA and the latch nodes sit at 0.34 V, so the PMOS latch pulls the pair's drains up to within 10 mV of the tail. The pair is then in triode with almost no gm, and the input-referred density (0.4 uV/sqrt(Hz) at 100 MHz) comes from the latch devices. A real decision starts with the latch nodes at ground and the pair saturated.

The bench now sweeps the clock's dc level and stops where the pair's drains reach 0.2 V while the reset switches still hold the latch nodes low, which is the state early in a decision. The density there is about 30 nV/sqrt(Hz), and the estimate at typical is 0.33 mV rms over 100 kHz to 1/(2 T).
