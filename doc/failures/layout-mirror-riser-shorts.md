# Mirror risers shorted to the array spines

Seen when the mirror's device row was folded into two rows (`signoff run signoff/bias_mirror.toml --only drc,lvs`, 23 December 2026, uncommitted tree). LVS reported vcc shorted to vss and to idac through the substrate, and later refdrain joined to senseinput and copyinput. DRC showed M4.b at x = 155 um, under the IREF copy array's spines.

Every device and resistor carries its terminals to the channel on vertical Metal4 runs, and each array brings its nets down to the same channel on Metal4 spines. In the single row, 2 mm long, no run happened to fall on a spine. In the folded layout runs of the upper row came down through the spines' columns, and runs of the lower row rose into the channel where the spines end, so a run and a spine of different nets overlapped. The upper row's runs also met the lower row's inside the shared channel.

Each row now steps over the spines' columns, wide enough for a device's bulk run on its left, and the upper row has a channel of its own that joins the main one at the far left. The mirror passes drc and lvs at 1243 by 600 um, against 2017 by 490 um in one row, and the sense loop's margin at the cold corner rose from 53.1 to 60.5 degrees because the channel lines are shorter.
