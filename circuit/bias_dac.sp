.subckt bias_dac vcc vss vgref out d0 d1 d2 d3 d4 half

* CELL LINE
* The cells hang on a gate line of their own, held by a diode at three times
* IREF. A code step dumps a cell's gate charge on this line, and its diode
* takes it back in a few tens of ns, while vgref and the reference branch stay
* clear of the step.
* The copy and its cascode are twins of the IREF diode's, so that while VCC
* is too low for the diode's stack and the host pulls vgref down, it starves
* with the diode and the cells cannot run ahead of IREF. The NMOS mirror
* multiplies by three.
xlinecopy copydrain vgref vcc vcc sg13_hv_pmos w=10u l=2u m=28 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 50 uA, a third of the elements that a copy at 150 uA would need
xlinecopycascode linefeed vss copydrain copydrain sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xlinesinkdiode linefeed linefeed vss vss sg13_hv_nmos w=20u l=2u m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; one third of the sink
xlinesink vgcell linefeed vss vss sg13_hv_nmos w=20u l=2u m=12 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 150 uA out of the cell line, wide for a low VDSsat, 20 um fingers to halve their count
xline vgcell vgcell vcc vcc sg13_hv_pmos w=10u l=2u m=28 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 28 elements, 5.4 uA each, no cascode so it converges

* FIXED CELL
* Sized from the array current's reach at every corner, so that 6 mA sits
* near mid-code whatever beta, feed drops and heating do to the ratio.
xfixed out vgcell vcc vcc sg13_hv_pmos w=10u l=2u m=96 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 24 units, one more for the 2% that the cells lose to their lower VSD

* BIT 0
* Each off switch is a quarter of its pass device, so that a gate leaving
* vgcell is within 0.1 V of VCC in 35 ns at cold. The drawn gate lines couple
* to their neighbours, and a slower rise held vgcell off its value for 200 ns.
xinvp0 db0 d0 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xinvn0 db0 d0 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xpassn0 gate0 d0 vgcell vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; scaled with the cell, slews its gate in 30 ns
xpassp0 gate0 db0 vgcell vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate only, no dc
xoff0 gate0 d0 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate to vcc when off, 1u at least
xcell0 out gate0 vcc vcc sg13_hv_pmos w=10u l=2u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 1 unit

* BIT 1
xinvp1 db1 d1 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn1 db1 d1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpassn1 gate1 d1 vgcell vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpassp1 gate1 db1 vgcell vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff1 gate1 d1 vcc vcc sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell1 out gate1 vcc vcc sg13_hv_pmos w=10u l=2u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 2 units

* BIT 2
xinvp2 db2 d2 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn2 db2 d2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpassn2 gate2 d2 vgcell vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xpassp2 gate2 db2 vgcell vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff2 gate2 d2 vcc vcc sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcell2 out gate2 vcc vcc sg13_hv_pmos w=10u l=2u m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 4 units

* BIT 3
xinvp3 db3 d3 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn3 db3 d3 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpassn3 gate3 d3 vgcell vss sg13_hv_nmos w=24u l=0.45u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xpassp3 gate3 db3 vgcell vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff3 gate3 d3 vcc vcc sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcell3 out gate3 vcc vcc sg13_hv_pmos w=10u l=2u m=32 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 8 units

* BIT 4
xinvp4 db4 d4 vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn4 db4 d4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpassn4 gate4 d4 vgcell vss sg13_hv_nmos w=48u l=0.45u as=16.3p ad=16.3p ps=96.68u pd=96.68u
xpassp4 gate4 db4 vgcell vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff4 gate4 d4 vcc vcc sg13_hv_pmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xcell4 out gate4 vcc vcc sg13_hv_pmos w=10u l=2u m=64 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 16 units

* HALF CELL
xinvph halfb half vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvnh halfb half vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpassnh gateh half vgcell vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpassph gateh halfb vgcell vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffh gateh half vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcellh out gateh vcc vcc sg13_hv_pmos w=10u l=2u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; half unit

.ends bias_dac
