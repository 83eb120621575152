.subckt level_shifter vdd vcc vss in out

* INPUT
xinvert_n in_bar in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one hv gate load
xinvert_p in_bar in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one hv gate load

* CROSS-COUPLED STAGE
* high_side follows in, low_side follows in_bar
xpull_low_side low_side in vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ beats the pmos at 1.08 V gate drive
xpull_high_side high_side in_bar vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ beats the pmos at 1.08 V gate drive
xload_low_side low_side high_side vcc vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so the nmos wins
xload_high_side high_side low_side vcc vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so the nmos wins

* VDD ABSENT
* An inverter on vcc reads vdd. While vdd is below about 0.8 V it pulls
* high_side down, which sets the latch low whatever in and in_bar do.
xabsent_p absent vdd vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong, raises the release level
xabsent_n absent vdd vss vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ weak, raises the release level
xforce_low high_side absent vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ beats the weak pmos

* OUTPUT
xout_n out low_side vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives DAC switch gates
xout_p out low_side vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives DAC switch gates

.ends level_shifter
