Comparator offset by a slow input ramp, and noise estimate

.param vcm=0.3
.param span=8m
.param ramp=5u

* SUPPLY
vsupply vdd 0 {vdd}

* INPUTS
* Both inputs come from about 1.5 kohm of rppd, as the sense resistors do.
vreference reference_source 0 {vcm}
vsense sense_source 0 dc {vcm} pwl(0 {vcm-span} 0.2u {vcm-span} {0.2u+ramp} {vcm+span}) ac 1
xsense_r sense_source inp 0 rppd w=1u l=5.5u
xreference_r reference_source inn 0 rppd w=1u l=5.5u

* CLOCK
* 20 MHz from a logic output: 150 ps edges behind 1 kohm
vclock clock_source 0 dc 0 pulse(0 {vdd} 25n 150p 150p 24.85n 50n)
rclock clock_source clk 1k

xdut vdd 0 inp inn clk q comparator

* LOAD
* one logic input and its wire
xload_n load_out q 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xload_p load_out q vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xwire q 0 cparasitic c=5f

.options method=gear reltol=1e-4
.save v(inp) v(inn) v(q) v(clk) v(xdut.minus_out) v(xdut.tail)

.csparam threshold={vdd/2}
.csparam supply={vdd}
.csparam period=50n
.csparam first_edge=25n

.control
tran 1n 5.4u

* OFFSET
* The decision is taken at the clock's rising edge, so the inputs are read
* at the edge that preceded q's first rise, clear of kickback.
meas tran trip when v(q)=$&threshold rise=1 td=0.25u
let edge = first_edge + period * floor((trip - first_edge) / period)
meas tran sense_v find v(inp) at=$&edge
meas tran reference_v find v(inn) at=$&edge
meas tran tail_v find v(xdut.tail) at=$&edge+2n
meas tran integrated when v(xdut.minus_out)=0.3 rise=1 td=$&edge
let offset_mv = (sense_v - reference_v) * 1e3
let vcm_v = reference_v
let pair_vsg_v = tail_v - reference_v
let decision_ns = (trip - edge) * 1e9
let integration_ns = (integrated - edge) * 1e9
print offset_mv vcm_v pair_vsg_v decision_ns integration_ns

* NOISE
* An estimate from .noise, since ngspice has no periodic noise. The clock is
* held at the level where the tail conducts while the reset switches still
* hold the latch nodes low, as early in a decision: the pair is saturated and
* its drains sit at 0.2 V. The input-referred density is integrated from
* 100 kHz, below which noise acts as offset over a search, to 1/(2 T), T the
* integration time found above. The held state leans to one side under
* mismatch, so the figure of the run without mismatch is the one to read.
let top = 1 / (2 * integrated - 2 * edge)
set top = $&top
save all
dc vclock 0 $&supply 0.5m
meas dc preamp_clock when v(xdut.plus_drain)=0.2 rise=1
alter vclock dc = $&preamp_clock
noise v(xdut.minus_drain, xdut.plus_drain) vsense dec 20 100k $top
let noise_mv_rms = inoise_total * 1e3
print noise_mv_rms
.endc

.end
