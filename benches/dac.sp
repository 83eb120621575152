dac span at codes 0 and 31

.param code=0

* SUPPLIES AND HOST
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}
vdacsupply vccdac 0 {vcc}
ihost iref 0 50u
xpin iref 0 cap_cmim w=36u l=36u

* CODE, LEVEL SHIFTER OUTPUTS
vd0 d0 0 {code*vcc}
vd1 d1 0 {code*vcc}
vd2 d2 0 {code*vcc}
vd3 d3 0 {code*vcc}
vd4 d4 0 {code*vcc}
vhalf half 0 0
vpd pd 0 {vcc}

* DAC INTO THE REFERENCE GROUP, MIRROR POWERED DOWN
xdac vccdac 0 iref vgref idac d0 d1 d2 d3 d4 half bias_dac
xmirror vcc vdd 0 vgref idac feed pd vrep vref ready bias_mirror
xchoke feed base coil l=1n
xbase base 0 cap_cmim w=20u l=20u

.control
option method=gear

* The DAC's own supply carries the host's 50 uA and the cells.
op
let izero = -i(vdacsupply) - 50u
set izero = "$&izero"
alterparam code=1
reset
op
let ifull = -i(vdacsupply) - 50u
let vsd = v(vccdac) - v(idac)

let izero = $izero
let span = 100*(ifull - izero)/(ifull + izero)
let izerou = 1e6*izero
let ifullu = 1e6*ifull
let unit = 1e6*(ifull - izero)/31
echo "i_code0_ua = $&izerou"
echo "i_code31_ua = $&ifullu"
echo "unit_ua = $&unit"
echo "half_span_pct = $&span"
echo "vsd_min_code31_v = $&vsd"
.endc
.end
