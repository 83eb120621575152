bias_mirror sense loop phase margin of the drawn mirror
.include circuit/pa_array.sp

* SUPPLIES
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}

* HOST AND DAC CURRENTS
* The DAC's output is a fixed 750 uA, the reference group's share of 6 mA.
* PD is low, so the replica and its loop are on.
iiref iref 0 50u
iidac vcc idac dc 750u
vpd pd 0 0

xmirror vcc vdd 0 iref vgref idac feed pd vrep vref ready bias_mirror

* LOADS
* The array's base takes its feed, and each comparator input is a small MIM.
xarray vcc feed 0 0 pa_array
xinputrep vrep 0 cap_cmim w=8u l=8u
xinputref vref 0 cap_cmim w=8u l=8u

* LOOP PROBE
* The probe sits across the 270 ohm input resistor of the sense amplifier.
* It shorts the resistor, so the resistor's current (vprobe/R) is added back to
* the probe current; xsample gives R at this corner.
vprobe xmirror.senseinput xmirror.collector dc 0 ac 0
iprobe 0 xmirror.senseinput dc 0 ac 0
xsample sample 0 0 rppd w=1u l=0.9u
vsample sample 0 dc 1m

.control
option method=gear
save v(xmirror.senseinput) v(xmirror.collector) v(vcc) vprobe#branch i(vsample)
op
let rsample = -1m/i(vsample)
set rsample = "$&rsample"
let headroom = 1e3*(v(vcc) - v(xmirror.collector))
echo "collector_headroom_mv = $&headroom"

* Two injections, voltage then current
alter vprobe acmag=1
ac dec 20 1k 10g
let v1 = v(xmirror.senseinput)
let i1 = vprobe#branch + 1/$rsample
set injection = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1k 10g
let v1 = {$injection}.v1
let i1 = {$injection}.i1
let v2 = v(xmirror.senseinput)
let i2 = vprobe#branch
.include benches/include/loop_margin.sp
if unity_hz gt 0
  echo "unity_gain_hz = $&unity_hz"
  echo "phase_margin_deg = $&margin_deg"
else
  echo "error: the sense loop gain never crosses 0 dB"
end
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
