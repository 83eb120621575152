.subckt pa_output col rfout vcc vss
* PARALLEL LOAD
xl1 col mid coil l=8p  ; short strap to the tank
xl2 mid rail coil l=47p  ; feed, tank with C1 between f0 and 2f0
xc1 mid rail cap_cmim w=18.2u l=18.2u  ; tank with L2, 499 fF

* SERIES LOAD
xlh col tank coil l=170p  ; series match to the load
xch col tank cap_cmim w=2.2u l=2.2u  ; 8 fF, resonates LH near 140 GHz
xcb tank rfout cap_cmim w=20.6u l=20.6u  ; DC block, series match, 634 fF
xcs rfout vss cap_cmim w=5.5u l=5.5u  ; shunt match to 50 ohm, 45 fF

* VCC DECOUPLING
* The rail is damped below the band. With a plain decoupling capacitor the
* collector sees an inductive load near 17 GHz and the stage goes unstable.
xsupply vcc rail coil l=100p  ; supply strap from the VCC grid
xcd rail vss cap_cmim w=45.6u l=45.6u  ; 3.1 pF, ground for L2 and C1 at f0
xrd rail damp vss rppd w=100u l=0.5u  ; 2 ohm, damps the rail below the band
xcdd damp vss cap_cmim w=63u l=63u  ; 6 pF, carries the damping current
.ends pa_output
