# Switch devices and the compensation MIM broke the kit's DRC deck

Seen in the drc check of the first drawings (`signoff run signoff/bias_dac.toml --only drc,lvs` and the same for bias_mirror, 23 December 2026, uncommitted tree). The mirror arrays, drawn from one generator element with shared guard rings, were clean from the start. The small devices and the capacitor were not:

- pSD.i and pSD.i1 at every PMOS of the DAC's switch row (19), pSD.j and pSD.j1 at every NMOS (12).
- M2.b (Metal2 space or notch) at 144 places, then 48, around the gate and drain pads of the 0.45 um devices.
- M3.b between the replica's collector line and the reference's idac line in the mirror's HBT rows (16).
- TV1.d (TopMetal1 enclosure of TopVia1) and TM1.b at the MIM's top-plate exit.

The devices were generated with only a top gate contact (`botc 0`) to leave room for the bulk tap below. Magic's generator then ends the gate without the implant margin the deck asks for, in both PMOS and NMOS. With both contacts the lower gate pad is smaller than Metal2's least area, so it now gets a short Metal2 stub, and the bulk is taken from a Metal1 tab on the ring's left side. The drain and source pads were centred on their strips and came 0.1 um from the gate stub. They now sit 0.15 um off centre, away from the gate, and the gate stub has the pad's own width, which removed the notches. The HBT lines were 0.2 um apart and are now 0.3 um apart. The MIM exit started at the plate edge of the 55 um cell, which lies 0.04 um inside on the 45 um cell, and the TopVia1 cuts sat 0.37 um inside their TopMetal1. The exit now overlaps the plate and TopMetal1 surrounds the via by 0.6 um.

After these changes both blocks pass the drc and lvs checks.
