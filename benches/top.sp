iseran-pa top bench: power-up, self-calibration, then 27 GHz at 3 dBm
.include circuit/iseran_pa.sp

.param freq=27e9
.param pavail_dbm=3
.param t_ramp=0.5u
.param t_ramp_vcc={t_ramp}
.param t_vcc=0
.param t_vdd=0
.param t_iref=0.2u
.param t_reset=0.7u
.param f_clk=20e6
.param t_rf=6.2u
.param t_drive=3n
.param vrf_peak={sqrt(8*50*1e-3*pwr(10,pavail_dbm/10))}
.csparam freq_hz={freq}
.csparam pavail={pavail_dbm}
.csparam t_rf_s={t_rf}
.csparam t_drive_s={t_drive}
.csparam t_stop_s={t_rf+t_drive}
.include benches/include/host.sp

* RF SOURCE AND LOAD
* 3 dBm available from 50 ohm; the drive starts after calibration
vrf rf_source 0 dc 0 sin(0 {vrf_peak} {freq} {t_rf})
rsource rf_source rfin 50
rload rfout 0 50

xdut rfin rfout vcc vdd 0 iref clk rst_n done iseran_pa

.control
option method=gear reltol=1e-4
save v(vcc) v(vdd) i(vvcc) i(vvdd) v(done) v(rst_n)
+ v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.pd) v(xdut.cmp_clk)
+ v(xdut.xcore.vrep) v(xdut.xcore.vref) v(xdut.xcore.xmirror.collector)
+ i(l.xdut.xcore.xrf.xsupply.l1) v(rfout) v(iref)
* Coarse TSTEP: the truncation-error control sets the step during the drive
tran 10n $&t_stop_s
echo "freq_hz = $&freq_hz" > top_params.txt
echo "pavail_dbm = $&pavail" >> top_params.txt
echo "t_rf = $&t_rf_s" >> top_params.txt
echo "t_drive = $&t_drive_s" >> top_params.txt
wrdata top_wave.txt v(vcc) v(vdd) i(vvcc) i(vvdd) v(done) v(rst_n) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.pd) v(xdut.cmp_clk) v(xdut.xcore.vrep) v(xdut.xcore.vref) v(xdut.xcore.xmirror.collector) i(l.xdut.xcore.xrf.xsupply.l1) v(rfout) v(iref)
.endc
.end
