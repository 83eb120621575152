bias_dac differential nonlinearity of the drawn DAC

* SUPPLY, REFERENCE AND LOAD
* The IREF diode and its cascode stand for the mirror's, and IREF is drawn
* out of them as the host does. The output is held near the reference
* group's VBE.
vsupply supply 0 {vcc}
xdiode diodedrain vgref supply supply sg13_hv_pmos w=10u l=2u m=28 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcascode vgref 0 diodedrain diodedrain sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
iiref vgref 0 dc 50u
vload load 0 0.8
xdac supply 0 vgref load d0 d1 d2 d3 d4 half bias_dac

* CODE
* The code is swept as a voltage and split into bits. Inputs come from the
* level shifters, so a one is vcc.
vcode code 0 0
bd0 d0 0 v = {vcc} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bd1 d1 0 v = {vcc} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd2 d2 0 v = {vcc} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd3 d3 0 v = {vcc} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd4 d4 0 v = {vcc} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
vhalf half 0 0

.control
dc vcode 0 31 1
let current = i(vload)
let count = length(current)
if count < 32
  echo "error: the code sweep gave $&count points"
  quit 1
end

* Steps against the average step over the whole range
let lsb = (current[31] - current[0]) / 31
let steps = (current[1,31] - current[0,30]) / lsb
let worst = vecmax(abs(steps - 1))
let least = vecmin(steps)
let zero = 1e6 * current[0]
let full = 1e6 * current[31]
let unit = 1e6 * lsb
echo "out_code0_ua = $&zero"
echo "out_code31_ua = $&full"
echo "lsb_ua = $&unit"
echo "least_step_lsb = $&least"
echo "dnl_lsb = $&worst"
.endc
.end
