# Top bench without a quiet window after DONE

Seen in the clean-clone run of commit 34eab64: the top bench's post script stopped at every corner with "less than 0.2 us of quiet time after DONE", so the four top rows had no figure.

Cause: the logic's settling wait grew from 8 to 14 clocks for the slow corner's settling on the drawn DAC, which moved DONE to 5.48 us. The drive started at 6 us and the idle current is read from 0.5 us after DONE, which left 24 ns.

Fix: the bench releases RST_N at 0.7 us, once both rails and IREF have settled as the port table asks, and starts the drive at 6.2 us. DONE comes at 5.18 us and the idle window is 0.52 us long.
