# Multi-finger PCells without their lower gate contacts

Seen in `signoff run signoff/bias_mirror.toml --only drc,lvs` on the first compact mirror (23 December 2026, uncommitted tree): 324 pSD.i and pSD.i1 errors (pSD enclosure of a PFET gate, 0.4 um inside ThickGateOx) and 52 pSD.j and pSD.j1 errors (pSD space to an NFET gate), one at the lower end of every finger.

The fingers were generated with `topc 1 botc 0`, to keep the Metal2 lines below the device clear of the lower gate pads. Without the lower contacts the generator brings the guard ring closer to the gate's end, and the pSD then encloses the gate by only 0.22 um. The fingers now keep both contacts. The lower pads of short gates get a Metal2 stub for the least area, and body lines run across the fingers wherever the narrowest device of the row leaves room. Rows that must drop their lines below the devices hold only gates of 1u or longer, whose lower pads stand clear of the drops.

Two more faults of the same drawing were found by lvs and drc. A spine that met its channel line below its highest tap was cut at the line, which left two rows of the replica's collectors open. A Metal3 tap and a channel via 0.1 um apart on a 0.3 um spine left a notch, so the spines are now 0.4 um wide at a pitch of 0.65 um.
