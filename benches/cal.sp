iseran-pa calibration bench: power-up and self-calibration, no drive
.include circuit/iseran_pa.sp

* Sequence 0: both rails together, IREF, then reset released. Sequence 1:
* VCC first, VDD 1 us later. Sequence 2: VDD first, VCC 1 us later.
* Sequence 3: both rails, reset released, IREF 1 us after the release.
* Sequence 4: RST_N released while VCC still ramps (4 us), which the port
* table forbids; it shows what a host that breaks the rule gets.
* Sequence 5: VDD first with RST_N released as soon as VDD is up, VCC 2 us
* later, so the logic must wait for READY with the search armed.
* Sequence 6: VDD and IREF first, then a 20 us VCC ramp with RST_N low until
* VCC is in range, for the array current while the bias has no headroom.
* Sequence 0 also runs at other clock rates (f_clk), the search taking about
* 90 clocks; the others run at 20 MHz.
.param sequence=0
.param f_clk=20e6
.param t_ramp=0.5u
.param t_ramp_vcc={sequence == 4 ? 4u : sequence == 6 ? 20u : t_ramp}
.param t_vcc={sequence == 2 ? 1u : sequence == 5 ? 2u : sequence == 6 ? 0.5u : 0}
.param t_vdd={sequence == 1 ? 1u : 0}
.param t_iref={sequence == 3 ? 2u : 0.2u}
.param t_reset={sequence == 0 ? 0.7u : sequence == 3 ? 1u : sequence == 4 ? 0.6u : sequence == 5 ? 0.5u : sequence == 6 ? 21u : 2u}
.param t_stop={sequence == 0 ? t_reset + 96/f_clk + 0.5u : sequence == 3 ? 7.5u : sequence == 4 ? 8.3u : sequence == 5 ? 7.7u : sequence == 6 ? 26.3u : 7.3u}
.csparam t_stop_s={t_stop}
.include benches/include/host.sp

* RF PORTS
* Source and antenna terminations, undriven
rsource rfin 0 50
rload rfout 0 50

xdut rfin rfout vcc vdd 0 iref clk rst_n done iseran_pa

.control
* At reltol 1e-3 the comparator's decisions are loose by a few mV at the
* slow corner (a decision at vrep - vref of +4.3 mV went the wrong way, and
* held a code one step high), so the search runs at 1e-4.
option method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-13
* A step of at most 2 ns carries the replica's self-heating through the code
* steps at the cold corner, where one mismatch sample stopped with the
* replica's transistor reporting "timestep too small" at the default limit.
save v(vcc) v(vdd) i(vvcc) i(vvdd) v(done) v(rst_n)
+ v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.pd) v(xdut.cmp_clk)
+ v(xdut.xcore.vrep) v(xdut.xcore.vref) v(xdut.xcore.xmirror.collector)
+ i(l.xdut.xcore.xrf.xsupply.l1) v(xdut.ready)
tran 10n $&t_stop_s 0 2n
wrdata calibration.txt v(vcc) v(vdd) i(vvcc) i(vvdd) v(done) v(rst_n) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.pd) v(xdut.cmp_clk) v(xdut.xcore.vrep) v(xdut.xcore.vref) v(xdut.xcore.xmirror.collector) i(l.xdut.xcore.xrf.xsupply.l1) v(xdut.ready)
.endc
.end
