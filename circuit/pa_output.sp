.subckt pa_output col rfout rail vss
* PARALLEL LOAD
xl1 col mid coil l=8p  ; short strap to the tank
xl2 mid rail coil l=47p  ; feed, tank with C1 between f0 and 2f0
xc1 mid rail cap_cmim w=18.2u l=18.2u  ; tank with L2, 499 fF

* SERIES LOAD
xlh col tank coil l=170p  ; series match to the load
xch col tank cap_cmim w=2.2u l=2.2u  ; 8 fF, resonates LH near 140 GHz
xcb tank rfout cap_cmim w=20.6u l=20.6u  ; DC block, series match, 634 fF
xcs rfout vss cap_cmim w=5.5u l=5.5u  ; shunt match to 50 ohm, 45 fF
.ends pa_output
