.subckt pa_input rfin base vss
* PI MATCH
xcdc rfin shunt cap_cmim w=36.2u l=36.2u  ; DC block, 1.97 pF
xcin shunt vss cap_cmim w=9.7u l=9.7u  ; Pi shunt, 50 ohm side, 142 fF
xlin shunt pi coil l=206p  ; Pi series arm
xcpi pi vss cap_cmim w=3.6u l=3.6u  ; Pi shunt beside the array input, 20 fF
xrb pi base vss rppd w=65u l=0.5u  ; about 3.1 ohm, damps the base loop
.ends pa_input
