current_design sar_cal

# CLOCK
# 20 MHz from the host
create_clock -name CLK -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n ready cmp}]
set_load 0.015 [get_ports {code[*] half pd cmp_clk}]
set_load 0.030 [get_ports done]
set_max_fanout 8 [current_design]

# RESET AND READY
# Both are asynchronous to CLK, and READY passes a two-stage synchroniser. At
# the first edge after RST_N rises every register but the synchroniser's
# first stage keeps its reset value, so one that leaves reset a clock late
# changes nothing. Each input keeps a one-period bound and has no hold check.
set_input_delay 0.0 -clock CLK [get_ports {rst_n ready}]
set_max_delay 50.0 -ignore_clock_latency -from [get_ports {rst_n ready}]
set_false_path -hold -from [get_ports {rst_n ready}]

# COMPARATOR
# CMP comes from the comparator's SR latch, which is set by the decision that
# the rising edge of cmp_clk starts. 20 ns is over twice the comparator
# bench's decision time at the slow corner. The logic reads CMP two edges
# later but it is timed as if read at the next edge, which is stricter. The
# latch cannot change before the cmp_clk register does.
set_input_delay -max 20.0 -clock CLK [get_ports cmp]
set_input_delay -min 1.0 -clock CLK [get_ports cmp]

# OUTPUTS
# The code, the half cell and PD go to level shifters and cmp_clk to the
# comparator, none of them clocked. Each must settle within half a period.
set_output_delay -max 25.0 -clock CLK [get_ports {code[*] half pd cmp_clk done}]
set_output_delay -min 0.0 -clock CLK [get_ports {code[*] half pd cmp_clk done}]
