* SUPPLIES
vvcc vcc 0 pwl(0 0 {t_vcc+1n} 0 {t_vcc+t_ramp_vcc} {vcc})
vvdd vdd 0 pwl(0 0 {t_vdd+1n} 0 {t_vdd+t_ramp} {vdd})

* IREF SINK
* 50 uA out of the pin once the host reference is up; compliance ends near
* 50 mV as a real mirror's would
biref iref 0 i={50u*min(1,max(0,(time-t_iref)/100n))*min(1,max(0,v(iref)/50m))}

* CLOCK AND RESET
* Host logic on the same VDD, so its levels follow the rail as it ramps
vclk clk_unit 0 pulse(0 1 {0.5/f_clk} 1n 1n {0.5/f_clk-1n} {1/f_clk})
vrst rst_unit 0 pwl(0 0 {t_reset} 0 {t_reset+2n} 1)
bclk clk_source 0 v=v(vdd)*v(clk_unit)
brst rst_source 0 v=v(vdd)*v(rst_unit)
rclk clk_source clk 100
rrst rst_source rst_n 100
