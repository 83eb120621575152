bias_mirror spread of the sense and IREF mirrors

* SUPPLIES
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}

* HOST AND TEST CURRENTS
* The DAC node is held at ground, so the reference group and the replica are
* off and the sense device supplies exactly the 6 mA that itest draws from the
* held collector. irep and iref give R_rep and R_ref their nominal currents
* while PD holds both copies off.
iiref iref 0 50u
vidac idac 0 0
vpd pd 0 0
rfeed feed 0 100k
itest xmirror.collector 0 6m
irep 0 vrep 0
iref 0 vref 0

xmirror vcc vdd 0 iref vgref idac feed pd vrep vref ready bias_mirror

.options rshunt=1e12

.control
option method=gear
save v(vrep) v(vref) v(vcc) v(xmirror.collector) v(xmirror.cdrain)
op
let vrepcopy = v(vrep)
let vrefcopy = v(vref)
set vrepcopy = "$&vrepcopy"
set vrefcopy = "$&vrefcopy"
let vsderror = 1000*(v(xmirror.collector) - v(xmirror.cdrain))
echo "vsd_copy_error_mv = $&vsderror"

* RESISTORS ALONE
* With PD high both copies are off, and the bench's own currents give the
* resistors' values at the same voltages.
let vccvalue = v(vcc)
alter vpd dc=$&vccvalue
alter itest dc=0
alter irep dc=200u
alter iref dc=50u
op
let vrepres = v(vrep)
let vrefres = v(vref)

* RATIOS
* The sense device carries 6 mA, so 30 times the copy's current over 6 mA is
* vrep over the resistor run. The calibration holds the replica where vrep
* equals vref, so the held current moves with the IREF ratio over the sense
* ratio.
let sense = $vrepcopy/vrepres
let reference = $vrefcopy/vrefres
let sensepct = 100*(sense - 1)
let referencepct = 100*(reference - 1)
let mirrorpct = 100*(reference/sense - 1)
echo "sense_ratio_error_pct = $&sensepct"
echo "iref_ratio_error_pct = $&referencepct"
echo "mirror_error_pct = $&mirrorpct"
.endc
.end
