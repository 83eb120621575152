.subckt bias_dac vcc vss iref vgref out d0 d1 d2 d3 d4 half

* REFERENCE DIODE
* The host draws 50 uA out of the pin. The diode is 620 um2 at W/L 155,
* the area of 31 elements of 10u/2u, because the copy of IREF that sets
* the comparator's reference is matched to it and not to the cells. Its W/L
* of 5 against the cells' 4 makes up for the short cells' lower threshold,
* so one cell unit of 10 elements stays near 16 uA. It is four
* instances, so that the kit's length error of each averages down.
* The diode's drain sits one cascode VSG above ground and the copy in the
* mirror uses the same cascode, so both see the same VSD.
xpin iref vgref vss rppd w=1u l=1.65u ; 500 ohm pin isolation
xdiode0 diodedrain vgref vcc vcc sg13_hv_pmos w=38.75u l=2u m=2 as=13.18p ad=13.18p ps=78.18u pd=78.18u ; 620 um2 in four instances
xdiode1 diodedrain vgref vcc vcc sg13_hv_pmos w=38.75u l=2u m=2 as=13.18p ad=13.18p ps=78.18u pd=78.18u
xdiode2 diodedrain vgref vcc vcc sg13_hv_pmos w=38.75u l=2u m=2 as=13.18p ad=13.18p ps=78.18u pd=78.18u
xdiode3 diodedrain vgref vcc vcc sg13_hv_pmos w=38.75u l=2u m=2 as=13.18p ad=13.18p ps=78.18u pd=78.18u
xdiodecascode vgref vss diodedrain diodedrain sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; gate at ground, sets the VSD

* FIXED CELL
xfixed out vgref vcc vcc sg13_hv_pmos w=4u l=1u m=310 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 31 units

* BIT 0
xinvp0 db0 d0 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xinvn0 db0 d0 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xpassn0 gate0 d0 vgref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate only, no dc
xpassp0 gate0 db0 vgref vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate only, no dc
xoff0 gate0 d0 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate to vcc when off
xcell0 out gate0 vcc vcc sg13_hv_pmos w=4u l=1u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 unit

* BIT 1
xinvp1 db1 d1 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xinvn1 db1 d1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xpassn1 gate1 d1 vgref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; slews the gate in 30 ns
xpassp1 gate1 db1 vgref vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate only, no dc
xoff1 gate1 d1 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate to vcc when off
xcell1 out gate1 vcc vcc sg13_hv_pmos w=4u l=1u m=20 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 units

* BIT 2
xinvp2 db2 d2 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xinvn2 db2 d2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xpassn2 gate2 d2 vgref vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; slews the gate in 30 ns
xpassp2 gate2 db2 vgref vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate only, no dc
xoff2 gate2 d2 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate to vcc when off
xcell2 out gate2 vcc vcc sg13_hv_pmos w=4u l=1u m=40 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 units

* BIT 3
xinvp3 db3 d3 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xinvn3 db3 d3 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xpassn3 gate3 d3 vgref vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; slews the gate in 30 ns
xpassp3 gate3 db3 vgref vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate only, no dc
xoff3 gate3 d3 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate to vcc when off
xcell3 out gate3 vcc vcc sg13_hv_pmos w=4u l=1u m=80 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 units

* BIT 4
xinvp4 db4 d4 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xinvn4 db4 d4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xpassn4 gate4 d4 vgref vss sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; slews the gate in 30 ns
xpassp4 gate4 db4 vgref vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate only, no dc
xoff4 gate4 d4 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate to vcc when off
xcell4 out gate4 vcc vcc sg13_hv_pmos w=4u l=1u m=160 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 16 units

* HALF CELL
xinvph halfb half vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xinvnh halfb half vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xpassnh gateh half vgref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate only, no dc
xpassph gateh halfb vgref vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate only, no dc
xoffh gateh half vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate to vcc when off
xcellh out gateh vcc vcc sg13_hv_pmos w=4u l=1u m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit

.ends bias_dac
