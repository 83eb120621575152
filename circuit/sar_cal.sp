.subckt sar_cal vdd vss clk rst_n ready cmp code0 code1 code2 code3 code4 half pd cmp_clk done

* INPUTS
* Each input meets a real gate, and the bridge reads that gate's output. The
* logic's own inversion is digital, because a second analog inverter on the
* clock adds many short steps to the transient at every edge.
xclk_n1 clk_bar clk vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u $ logic input load
xclk_p1 clk_bar clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u $ logic input load
xrst_n1 rst_bar rst_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u $ logic input load
xrst_p1 rst_bar rst_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u $ logic input load
xready_n1 ready_bar ready vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u $ logic input load
xready_p1 ready_bar ready vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u $ logic input load
xcmp_n1 cmp_bar cmp vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u $ logic input load
xcmp_p1 cmp_bar cmp vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u $ logic input load

* Thresholds sit below the least vdd/2 (0.54 V); the gates ahead give full swing.
aread [clk_bar rst_bar ready_bar cmp_bar] [clk_db rst_db ready_db cmp_db] reader
.model reader adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
ainvert_clk clk_db clk_d inverter
ainvert_rst rst_db rst_d inverter
ainvert_ready ready_db ready_d inverter
ainvert_cmp cmp_db cmp_d inverter
.model inverter d_inverter rise_delay=10p fall_delay=10p

* LOGIC
* Icarus runs the compiled RTL. The image is built from rtl/sar_cal.sv into
* build/rtl/ before any deck that holds this cell is run.
alogic [clk_d rst_d ready_d cmp_d] [code4_d code3_d code2_d code1_d code0_d half_d pd_d cmp_clk_d done_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal.vvp"] delay=100p

* The bridge's levels are fixed, so a gate pair on vdd sets the real swing and drive.
adrive [code4_d code3_d code2_d code1_d code0_d half_d pd_d cmp_clk_d done_d] [code4_a code3_a code2_a code1_a code0_a half_a pd_a cmp_clk_a done_a] driver
.model driver dac_bridge out_low=0 out_high=1.08 out_undef=0.54 input_load=1f t_rise=50p t_fall=50p

* OUTPUTS
xcode0_n1 code0_bar code0_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first stage
xcode0_p1 code0_bar code0_a vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.18u pd=2.18u $ first stage
xcode0_n2 code0 code0_bar vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ buffer drive
xcode0_p2 code0 code0_bar vdd vdd sg13_lv_pmos w=2.25u l=0.13u as=0.77p ad=0.77p ps=4.93u pd=4.93u $ buffer drive
xcode1_n1 code1_bar code1_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first stage
xcode1_p1 code1_bar code1_a vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.18u pd=2.18u $ first stage
xcode1_n2 code1 code1_bar vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ buffer drive
xcode1_p2 code1 code1_bar vdd vdd sg13_lv_pmos w=2.25u l=0.13u as=0.77p ad=0.77p ps=4.93u pd=4.93u $ buffer drive
xcode2_n1 code2_bar code2_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first stage
xcode2_p1 code2_bar code2_a vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.18u pd=2.18u $ first stage
xcode2_n2 code2 code2_bar vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ buffer drive
xcode2_p2 code2 code2_bar vdd vdd sg13_lv_pmos w=2.25u l=0.13u as=0.77p ad=0.77p ps=4.93u pd=4.93u $ buffer drive
xcode3_n1 code3_bar code3_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first stage
xcode3_p1 code3_bar code3_a vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.18u pd=2.18u $ first stage
xcode3_n2 code3 code3_bar vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ buffer drive
xcode3_p2 code3 code3_bar vdd vdd sg13_lv_pmos w=2.25u l=0.13u as=0.77p ad=0.77p ps=4.93u pd=4.93u $ buffer drive
xcode4_n1 code4_bar code4_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first stage
xcode4_p1 code4_bar code4_a vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.18u pd=2.18u $ first stage
xcode4_n2 code4 code4_bar vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ buffer drive
xcode4_p2 code4 code4_bar vdd vdd sg13_lv_pmos w=2.25u l=0.13u as=0.77p ad=0.77p ps=4.93u pd=4.93u $ buffer drive
xhalf_n1 half_bar half_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first stage
xhalf_p1 half_bar half_a vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.18u pd=2.18u $ first stage
xhalf_n2 half half_bar vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ buffer drive
xhalf_p2 half half_bar vdd vdd sg13_lv_pmos w=2.25u l=0.13u as=0.77p ad=0.77p ps=4.93u pd=4.93u $ buffer drive
xpd_n1 pd_bar pd_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first stage
xpd_p1 pd_bar pd_a vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.18u pd=2.18u $ first stage
xpd_n2 pd pd_bar vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ buffer drive
xpd_p2 pd pd_bar vdd vdd sg13_lv_pmos w=2.25u l=0.13u as=0.77p ad=0.77p ps=4.93u pd=4.93u $ buffer drive
xcmp_clk_n1 cmp_clk_bar cmp_clk_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first stage
xcmp_clk_p1 cmp_clk_bar cmp_clk_a vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.18u pd=2.18u $ first stage
xcmp_clk_n2 cmp_clk cmp_clk_bar vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ buffer drive
xcmp_clk_p2 cmp_clk cmp_clk_bar vdd vdd sg13_lv_pmos w=2.25u l=0.13u as=0.77p ad=0.77p ps=4.93u pd=4.93u $ buffer drive
xdone_n1 done_bar done_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first stage
xdone_p1 done_bar done_a vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.18u pd=2.18u $ first stage
xdone_n2 done done_bar vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ buffer drive
xdone_p2 done done_bar vdd vdd sg13_lv_pmos w=2.25u l=0.13u as=0.77p ad=0.77p ps=4.93u pd=4.93u $ buffer drive

.ends sar_cal
