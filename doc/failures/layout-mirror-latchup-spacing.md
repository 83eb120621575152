# Latch-up spacing in the mirror's input pair

Seen in a KLayout run of the kit's rule LU.b, as its rule table words it, on commit 03c3d9f from a clean checkout: two markers in bias_mirror, at (269.73, -27.69) and (315.19, -27.69) um, the middles of the cascode amplifier's two input devices. `signoff run signoff/bias_mirror.toml` passed its drc on the same layout.

Cause: each side of the 200u/10u input pair was one device of four 50 um fingers in its own guard ring, 42 by 50 um of N+ diffusion. Its middle lay about 21 um from the ring's substrate tie, over the rule's 20 um. The kit's deck marks only an N+ region that the grown ties miss entirely, so the sign-off command's drc did not show it.

Fix: each side is two devices of four 25 um fingers, each in its own ring, in two rows with the halves of a side on the diagonal (layout/bias_mirror.tcl, FLOORPLAN). No part of the diffusion now lies over 13 um from a tie. Total width, length and the kit's mismatch draw (which scales with m, w and l together) are unchanged, and so is the block's outline. `make latchup`, part of `make test`, runs layout/latchup.drc on each drawn block and the core; tests/test_latchup.py draws the mirror from a copy with the old pair planted as a patch and expects both markers.
