* run at tt, 1.2 V, 27 C
.include cells.spice
xdut vdd 0 inp inn clk q comparator
xwire q 0 cparasitic c=5f
.end
