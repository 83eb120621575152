* run at tt, 1.2 V, 27 C
.include cells.spice
.subckt pa_rf rfin rfout vcc vss feed
xin rfin base vss pa_input
xarray collector base emitter vss
+ pa_array
xlead collector col coil l=10p
.ends pa_rf
xdut rfin rfout vcc 0 feed pa_rf
.end
