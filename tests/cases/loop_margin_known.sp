loop_margin: known answer of Tian's return ratio on a two-pole loop
* An inverting gain of 1000 with poles at 1 kHz and 1 MHz drives 1 kohm into
* 1 kohm to ground, which feeds its input, so the return ratio is
* 500/((1 + jf/1k)(1 + jf/1M)).
e1 n1 0 0 inp 1000
r1 n1 n2 1k
c1 n2 0 159.1549431n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 159.1549431p
e3 out 0 n4 0 1
rout out fb 1k
rload fb 0 1k

* PROBES
vprobe inp fb dc 0 ac 0
iprobe 0 inp dc 0 ac 0

.control
alter vprobe acmag=1
ac dec 50 10 100meg
let v1 = v(inp)
let i1 = vprobe#branch
set injection = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 100meg
let v1 = {$injection}.v1
let i1 = {$injection}.i1
let v2 = v(inp)
let i2 = vprobe#branch
.include benches/include/loop_margin.sp
echo "loop_gain_db = $&loop_gain_db"
echo "unity_hz = $&unity_hz"
echo "margin_deg = $&margin_deg"
.endc
.end
