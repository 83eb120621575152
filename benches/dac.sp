dac reach of the array current about 6 mA at codes 0 and 31
.include circuit/pa_rf.sp

.param code=0

* SUPPLIES AND HOST
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}
vdacsupply vccdac 0 {vcc}
vmeter vcc pavcc dc 0
ihost iref 0 50u
xpin iref 0 cap_cmim w=36u l=36u

* CODE, LEVEL SHIFTER OUTPUTS
* Code 0 with the half cell off, code 31 with it on, PD high as after DONE
vd0 d0 0 {code*vcc}
vd1 d1 0 {code*vcc}
vd2 d2 0 {code*vcc}
vd3 d3 0 {code*vcc}
vd4 d4 0 {code*vcc}
vhalf half 0 {code*vcc}
vpd pd 0 {vcc}

* DAC, REFERENCE GROUP AND ARRAY
xdac vccdac 0 vgref dacout d0 d1 d2 d3 d4 half bias_dac
vdacout dacout idac dc 0
xmirror vcc vdd 0 iref vgref idac feed pd vrep vref ready bias_mirror
xpa rfin rfout pavcc 0 feed pa_rf
rsource rfin 0 50
rload rfout 0 50

.control
option method=gear
save i(vmeter) i(vdacout) v(vccdac) v(idac)
op
let arrayzero = i(vmeter)
let daczero = i(vdacout)
set arrayzero = "$&arrayzero"
set daczero = "$&daczero"
alterparam code=1
reset
op
let arrayfull = i(vmeter)
let dacfull = i(vdacout)
let vsd = v(vccdac) - v(idac)

* REACH
let arrayzero = $arrayzero
let daczero = $daczero
let below = 100*(1 - arrayzero/6m)
let above = 100*(arrayfull/6m - 1)
let span = below
if above lt span
  let span = above
end
let zeroma = 1000*arrayzero
let fullma = 1000*arrayfull
let unitratio = (dacfull - daczero)/31.5/50u
let daczerou = 1e6*daczero
let dacfullu = 1e6*dacfull
echo "array_code0_ma = $&zeroma"
echo "array_code31_ma = $&fullma"
echo "reach_below_pct = $&below"
echo "reach_above_pct = $&above"
echo "half_span_pct = $&span"
echo "dac_code0_ua = $&daczerou"
echo "dac_code31_ua = $&dacfullu"
echo "unit_over_iref = $&unitratio"
echo "vsd_min_code31_v = $&vsd"
.endc
.end
