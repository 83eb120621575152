# Shorts and well notches in the first compact DAC drawing

Seen in `signoff run signoff/bias_dac.toml --only drc,lvs` on the first compact drawings (23 December 2026, uncommitted tree):

- lvs: the ports vss and vgref shorted, and in a later drawing vcc and vss, and vgcell with linefeed.
- drc: 11, then 22, NW.b errors (NWell space or notch, 0.62 um) in the switch row.

The arrays reach the channel through Metal4 spines that come down from above, and each switch reaches it through Metal4 risers that come up from below. Wherever a riser stood at the x of a spine and its line lay above the spine's line, the two overlapped. The switch row first started under the array's spines, then ran under the cascode's spines, and a second switch row above the channel met the first row's risers in the same way.

The switches now stand at a pitch of 3.83 um, so the wells of neighbouring 1u PMOS came 0.44 um apart. The first joining well covered only the middle 2.7 um of the 3.7 um wells and left notches of 0.44 by 0.5 um above and below.

Fixes:

- Every switch is in one row that starts right of the spines and steps over the cascode's spines. The upper row was dropped.
- Each PMOS well in the row is joined to the one before over its full height.

After these changes the block passed drc and lvs at 157.4 by 122.0 um (19,201 um2), with the line copy still at 86 elements.
