.include circuit/pa_rf.sp
.include circuit/sar_cal.sp

.subckt iseran_pa_analog rfin rfout vcc vdd vss iref code0 code1 code2 code3 code4 half pd cmp_clk cmp ready

* RF PATH
xrf rfin rfout vcc vss feed pa_rf

* BIAS
xdac vcc vss vgref idac d0 d1 d2 d3 d4 dhalf bias_dac
xmirror vcc vdd vss iref vgref idac feed dpd vrep vref ready bias_mirror

* LEVEL SHIFTERS
xls0 vdd vcc vss code0 d0 level_shifter
xls1 vdd vcc vss code1 d1 level_shifter
xls2 vdd vcc vss code2 d2 level_shifter
xls3 vdd vcc vss code3 d3 level_shifter
xls4 vdd vcc vss code4 d4 level_shifter
xlshalf vdd vcc vss half dhalf level_shifter
xlspd vdd vcc vss pd dpd level_shifter

* COMPARATOR
xcmp vdd vss vrep vref cmp_clk cmp comparator

.ends iseran_pa_analog

.subckt iseran_pa rfin rfout vcc vdd vss iref clk rst_n done
xcore rfin rfout vcc vdd vss iref code0 code1 code2 code3 code4 half pd cmp_clk cmp ready iseran_pa_analog
xlogic vdd vss clk rst_n ready cmp code0 code1 code2 code3 code4 half pd cmp_clk done sar_cal
.ends iseran_pa
