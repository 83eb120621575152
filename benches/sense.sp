sense loop gains, power-down shift, feed resistance
.include circuit/pa_rf.sp

.param b0=1 b1=1 b2=1 b3=1 b4=0 bh=1

* SUPPLIES AND HOST
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}
vmirrorsupply mirrorvcc 0 {vcc}
vdacsupply dacvcc 0 {vcc}
vmeter vcc pavcc dc 0
ihost iref 0 50u
xpin iref 0 cap_cmim w=36u l=36u

* CODE AND CONTROL, LEVEL SHIFTER OUTPUTS
vd0 d0 0 {b0*vcc}
vd1 d1 0 {b1*vcc}
vd2 d2 0 {b2*vcc}
vd3 d3 0 {b3*vcc}
vd4 d4 0 {b4*vcc}
vhalf half 0 {bh*vcc}
vpd pd 0 dc 0 ac 0

* BIAS
xdac dacvcc 0 vgref idac d0 d1 d2 d3 d4 half bias_dac
xmirror mirrorvcc vdd 0 iref vgref idac feed pd vrep vref ready bias_mirror

* RF PATH AS THE ARRAY'S LOAD ON THE FEED
vfeedmeter feed feedrf dc 0
ifeedprobe 0 feed dc 0 ac 0
xpa rfin rfout pavcc 0 feedrf pa_rf
rsource rfin 0 50
rload rfout 0 50

* COMPARATOR INPUTS
xinputrep vrep 0 cap_cmim w=8u l=8u
xinputref vref 0 cap_cmim w=8u l=8u

* LOOP PROBES
* Each probe sits across a 270 ohm input resistor of the block. The resistor
* is shorted by the probe, so its current (vprobe/R) is added back to the
* probe current; xsample gives R at this corner.
vprobe1 xmirror.senseinput xmirror.collector dc 0 ac 0
iprobe1 0 xmirror.senseinput dc 0 ac 0
vprobe2 xmirror.copyinput xmirror.cdrain dc 0 ac 0
iprobe2 0 xmirror.copyinput dc 0 ac 0
xsample sample 0 0 rppd w=1u l=0.9u
vsample sample 0 dc 1m
xquiet quiet 0 0 rppd w=6u l=34u

.control
option method=gear
save v(vrep) v(vref) v(feed) v(d0) v(d1) v(d2) v(d3) v(d4) v(vcc) v(xmirror.collector) v(xmirror.cdrain) v(xmirror.sgate) v(xmirror.cgate) v(xmirror.senseinput) v(xmirror.copyinput) v(quiet) v(ready) i(vmeter) i(vmirrorsupply) i(vdacsupply) i(vsample) i(vfeedmeter) vprobe1#branch vprobe2#branch
op
let vccvalue = v(vcc)
set vccvalue = "$&vccvalue"

* CODE SEARCH, MSB FIRST WITH THE HALF CELL ON
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
reset
op
if v(vrep) gt v(vref)
  alterparam b4=0
end
alterparam b3=1
reset
op
if v(vrep) gt v(vref)
  alterparam b3=0
end
alterparam b2=1
reset
op
if v(vrep) gt v(vref)
  alterparam b2=0
end
alterparam b1=1
reset
op
if v(vrep) gt v(vref)
  alterparam b1=0
end
alterparam b0=1
reset
op
if v(vrep) gt v(vref)
  alterparam b0=0
end
reset
op
let code = 16*v(d4)/v(vcc) + 8*v(d3)/v(vcc) + 4*v(d2)/v(vcc) + 2*v(d1)/v(vcc) + v(d0)/v(vcc)
let code = floor(code + 0.5)
set code = "$&code"
echo "code = $&code"

* OPERATING POINT AT THE HELD CODE
let iarray = i(vmeter)
let vce = v(xmirror.collector)
let vsdsense = v(vcc) - v(xmirror.collector)
let vsdcopy = v(vcc) - v(xmirror.cdrain)
let vsderror = 1000*(vsdcopy - vsdsense)
let marginlow = v(xmirror.sgate)
if v(xmirror.cgate) lt marginlow
  let marginlow = v(xmirror.cgate)
end
let marginhigh = v(vcc) - v(xmirror.sgate)
if v(vcc) - v(xmirror.cgate) lt marginhigh
  let marginhigh = v(vcc) - v(xmirror.cgate)
end
let iarrayma = 1000*iarray
let rsample = -1m/i(vsample)
set rsample = "$&rsample"
set iarray = "$&iarray"
echo "array_ma = $&iarrayma"
echo "vce_replica_v = $&vce"
echo "vsd_sense_v = $&vsdsense"
echo "vsd_copy_error_mv = $&vsderror"
echo "amp_margin_low_v = $&marginlow"
echo "amp_margin_high_v = $&marginhigh"
let vrepv = v(vrep)
let vrefv = v(vref)
echo "vrep_v = $&vrepv"
echo "vref_v = $&vrefv"

* POWER-DOWN SHIFT
alter vpd dc=$vccvalue
op
let arraypda = i(vmeter)
let pdshift = 100*(arraypda/$iarray - 1)
echo "pd_shift_pct = $&pdshift"
let readyv = v(ready)
echo "ready_v = $&readyv"
alter vpd dc=0
op

* FEED SOURCE RESISTANCE
* A unit current into the feed splits between the block and the RF path;
* the block's share over the feed voltage gives its source resistance.
alter ifeedprobe acmag=1
ac lin 1 1k 1k
let feedohm = real(v(feed)/(1 - vfeedmeter#branch))
echo "feed_source_ohm = $&feedohm"
alter ifeedprobe acmag=0

* SENSE LOOP
alter vprobe1 acmag=1
ac dec 20 1k 10g
let v1 = v(xmirror.senseinput)
let i1 = vprobe1#branch + 1/$rsample
set injection1 = $curplot
alter vprobe1 acmag=0
alter iprobe1 acmag=1
ac dec 20 1k 10g
alter iprobe1 acmag=0
let v1 = {$injection1}.v1
let i1 = {$injection1}.i1
let v2 = v(xmirror.senseinput)
let i2 = vprobe1#branch
.include benches/include/loop_margin.sp
if unity_hz gt 0
  echo "unity_gain_hz = $&unity_hz"
  echo "phase_margin_deg = $&margin_deg"
else
  echo "sense loop gain never crosses 0 dB"
end
echo "loop_gain_db = $&loop_gain_db"

* CASCODE LOOP
alter vprobe2 acmag=1
ac dec 20 1k 10g
let v1 = v(xmirror.copyinput)
let i1 = vprobe2#branch + 1/$rsample
set injection2 = $curplot
alter vprobe2 acmag=0
alter iprobe2 acmag=1
ac dec 20 1k 10g
alter iprobe2 acmag=0
let v1 = {$injection2}.v1
let i1 = {$injection2}.i1
let v2 = v(xmirror.copyinput)
let i2 = vprobe2#branch
.include benches/include/loop_margin.sp
if unity_hz gt 0
  echo "unity_gain2_hz = $&unity_hz"
  echo "phase_margin2_deg = $&margin_deg"
else
  echo "cascode loop gain never crosses 0 dB"
end
echo "loop_gain2_db = $&loop_gain_db"

* NOISE AT VREP
* The floor of R_rep alone is sqrt(4kT x 1.5 kohm), about 5 nV/rtHz. The
* isolated twin xquiet must show that floor, else the rppd model is silent in
* .noise and the comparator's noise estimate would be wrong.
noise v(vrep) vpd dec 10 1k 100meg
setplot previous
let vnnv = 1e9*onoise_spectrum[30]
let fnoise = frequency[30]
echo "noise frequency $&fnoise Hz"
echo "vrep_noise_nv_rthz = $&vnnv"
noise v(quiet) vpd dec 10 1k 100meg
setplot previous
let rnnv = 1e9*onoise_spectrum[30]
echo "rppd_noise_nv_rthz = $&rnnv"

.endc
.end
