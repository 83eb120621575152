# Compact mirror drawing above its area row

Seen in `signoff run signoff/bias_mirror.toml` (23 December 2026, uncommitted tree): the block passes drc and lvs at 337.4 by 184.0 um, 62,119 um2, against the row of 40,000 um2.

The redraw replaced the long device rows and the shared channel by four columns. Each column holds rows of multi-finger PCells, with Metal3 lines above, below or across the fingers, and every line runs to a Metal4 spine at the column's left edge. Only nets that leave their column get a Metal5 line over the top of the block. The first drawing of this kind was 399 by 201 um. We then cut the spine pitch to 0.65 um and the line pitch to 0.6 um, dropped the spine of every net that stays in one row, packed the devices into four columns, and drew the folding sources of the sense amplifier at 300u/1u instead of 600u/2u, with their diode at the same ratio.

The devices alone, each with its guard ring and its gate and body lines, cover about 41,000 um2, so packing alone cannot reach the row. The largest are the cascode amplifier's input pair (two 200u/10u, 4,000 um2 of gate), the sense array (three rows of 64 fingers), the twin feed switches (two 1600u/0.45u) and the R_rep and R_ref row. Reaching 40,000 um2 needs one of them made smaller, and the input pair and the sense array also set the mirror spread (see bias-mirror-drawn-spread.md), so the two rows pull against each other.
