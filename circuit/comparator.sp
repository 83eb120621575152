.subckt comparator vdd vss inp inn clk q

* INPUT FILTER
* The pair's kickback at each clock edge lands on sources of unequal
* impedance (R_rep and R_ref), which read as tens of mV of offset in place.
* Equal 3 pF on both inputs hold each kick to about 1 mV and alike.
xfilter_plus inp vss cap_cmim w=45u l=45u $ 3 pF, kickback
xfilter_minus inn vss cap_cmim w=45u l=45u $ 3 pF, matched

* CLOCK
* clock_bar low turns the tail on: the latch evaluates while clk is high
xclock_n clock_bar clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives tail and four resets
xclock_p clock_bar clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives tail and four resets

* INPUT PAIR
* The tail sets the current, so the wide pair sits in moderate inversion with
* a low VSG (headroom at 0.33 V inputs, vdd 1.08 V) and a high gm/Id.
xtail tail clock_bar vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets the current, keeps the pair at high gm/Id
xplus plus_drain inp tail vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u $ 16 um2 for 0.8 mV sigma
xminus minus_drain inn tail vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u $ matched to xplus

* LATCH
xlatch_plus_p plus_out minus_out plus_drain vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, then regenerates
xlatch_minus_p minus_out plus_out minus_drain vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xlatch_plus_p
xlatch_plus_n plus_out minus_out vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 um2, divided by the pair's gain
xlatch_minus_n minus_out plus_out vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xlatch_plus_n

* RESET
xreset_plus_out plus_out clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, adds little load
xreset_minus_out minus_out clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched
xreset_plus_drain plus_drain clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the pair's drain
xreset_minus_drain minus_drain clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched

* WIRE ESTIMATE
xwire_plus plus_out vss cparasitic c=2f $ latch node routing
xwire_minus minus_out vss cparasitic c=2f $ latch node routing

* SR LATCH
* Equal inverters load both latch nodes alike; both read high in reset, so the NAND pair holds.
xset_n set_bar minus_out vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load on the latch
xset_p set_bar minus_out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the latch
xclear_n clear_bar plus_out vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to xset_n
xclear_p clear_bar plus_out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to xset_p

xq_p1 q set_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a logic input
xq_p2 q q_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a logic input
xq_n1 q set_bar q_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xq_n2 q_stack q_bar vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xq_bar_p1 q_bar clear_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as q side
xq_bar_p2 q_bar q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as q side
xq_bar_n1 q_bar clear_bar q_bar_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as q side
xq_bar_n2 q_bar_stack q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as q side

.ends comparator
