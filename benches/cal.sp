iseran-pa calibration bench: power-up and self-calibration, no drive
.include circuit/iseran_pa.sp

* Sequence 0: both rails together, IREF, then reset released. Sequence 1:
* VCC first, VDD 1 us later. Sequence 2: VDD first, VCC 1 us later.
* Sequence 3: both rails, reset released, IREF 1 us after the release.
* Sequence 4: RST_N released while VCC still ramps (4 us), which the port
* table forbids; it shows what a host that breaks the rule gets.
.param sequence=0
.param t_ramp=0.5u
.param t_ramp_vcc={sequence == 4 ? 4u : t_ramp}
.param t_vcc={sequence == 2 ? 1u : 0}
.param t_vdd={sequence == 1 ? 1u : 0}
.param t_iref={sequence == 3 ? 2u : 0.2u}
.param t_reset={sequence == 0 ? 1u : sequence == 3 ? 1u : sequence == 4 ? 0.6u : 2u}
.param t_stop={sequence == 0 ? 5u : sequence == 4 ? 5.5u : 6.5u}
.csparam t_stop_s={t_stop}
.include benches/include/host.sp

* RF PORTS
* Source and antenna terminations, undriven
rsource rfin 0 50
rload rfout 0 50

xdut rfin rfout vcc vdd 0 iref clk rst_n done iseran_pa

.control
option method=gear reltol=1e-4
save v(vcc) v(vdd) i(vvcc) i(vvdd) v(done) v(rst_n)
+ v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.pd) v(xdut.cmp_clk)
+ v(xdut.xcore.vrep) v(xdut.xcore.vref) v(xdut.xcore.xmirror.collector)
+ i(l.xdut.xcore.xrf.xout.xsupply.l1)
tran 10n $&t_stop_s
wrdata calibration.txt v(vcc) v(vdd) i(vvcc) i(vvdd) v(done) v(rst_n) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.pd) v(xdut.cmp_clk) v(xdut.xcore.vrep) v(xdut.xcore.vref) v(xdut.xcore.xmirror.collector) i(l.xdut.xcore.xrf.xout.xsupply.l1)
.endc
.end
