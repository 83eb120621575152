model drive
.include cells.spice
.include circuit/iseran_pa.sp
xdut rfin rfout vcc vdd 0 iref c0 c1 c2 c3 c4 half pd cmpclk cmp ready iseran_pa_analog
.end
