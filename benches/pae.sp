pae: power-added efficiency of the RF path at one frequency, 3 dBm available
.param freq=27e9
.param pavail_dbm=3
.param t_drive=3n
.csparam drive_s={t_drive}
.param amplitude={sqrt(8*50*1e-3*pow(10,pavail_dbm/10))}
.include circuit/iseran_pa.sp

* SUPPLIES
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}

* SOURCE AND LOAD
vrf source 0 dc 0 sin(0 {amplitude} {freq})
rsource source rfin 50
rload rfout 0 50

xdut rfin rfout vcc vdd 0 iref c0 c1 c2 c3 c4 half pd cmpclk cmp ready iseran_pa_analog

* The supply coil carries the array's collector current and the choke its base current.
.save v(vdd) i(vlogic) v(vcc) v(rfout) v(xdut.xrf.collector) v(xdut.xrf.emitter) i(vsupply)
+ i(l.xdut.xrf.xsupply.l1) i(l.xdut.xrf.xchoke.l1)
* The two coils at the collector node carry the array's collector current between them.
.save i(l.xdut.xrf.xlneutral.l1) i(l.xdut.xrf.xlead.l1)
.options method=gear noinit

.include benches/include/held_bias.sp

.control
* DRIVE
* 3 ns of drive, read over the last whole periods in 1 ns. The array has not
* finished heating by then, so at 24 GHz, where it draws the most, PAE reads
* about 0.2 points above a 20 ns drive (t_drive=20n).
let f0 = @vrf[sin][2]
let amp = @vrf[sin][1]
let period = 1/f0
let tstep = period/50
let tstop = drive_s
let window = floor(1e-9*f0 + 0.5)*period
let tstart = tstop - window
set f0 = "$&f0"
set amp = "$&amp"
set tstep = "$&tstep"
set tstop = "$&tstop"
set window = "$&window"
set tstart = "$&tstart"

tran $tstep $tstop 0 $tstep

* FOURIER INTEGRALS
* Fundamental of the load voltage, and the first three harmonics of the
* collector voltage, over the window.
let f0 = $f0
let amp = $amp
let window = $window
let vout = v(rfout)
let vcol = v(xdut.xrf.collector)
let out_cos = vout*cos(2*pi*f0*time)
let out_sin = vout*sin(2*pi*f0*time)
let col1_cos = vcol*cos(2*pi*f0*time)
let col1_sin = vcol*sin(2*pi*f0*time)
let col2_cos = vcol*cos(4*pi*f0*time)
let col2_sin = vcol*sin(4*pi*f0*time)
let col3_cos = vcol*cos(6*pi*f0*time)
let col3_sin = vcol*sin(6*pi*f0*time)
meas tran out_c integ out_cos from=$tstart to=$tstop
meas tran out_s integ out_sin from=$tstart to=$tstop
meas tran col1_c integ col1_cos from=$tstart to=$tstop
meas tran col1_s integ col1_sin from=$tstart to=$tstop
meas tran col2_c integ col2_cos from=$tstart to=$tstop
meas tran col2_s integ col2_sin from=$tstart to=$tstop
meas tran col3_c integ col3_cos from=$tstart to=$tstop
meas tran col3_s integ col3_sin from=$tstart to=$tstop

* DC AND PEAK
meas tran vsupply avg v(vcc) from=$tstart to=$tstop
meas tran isupply avg i(vsupply) from=$tstart to=$tstop
meas tran ilogic avg i(vlogic) from=$tstart to=$tstop
meas tran vlogic avg v(vdd) from=$tstart to=$tstop
meas tran icol avg i(l.xdut.xrf.xsupply.l1) from=$tstart to=$tstop
meas tran ibase avg i(l.xdut.xrf.xchoke.l1) from=$tstart to=$tstop
let vce = v(xdut.xrf.collector) - v(xdut.xrf.emitter)
meas tran vcepeak max vce from=$tstart to=$tstop
if length(out_c) eq 0 or length(out_s) eq 0 or length(col1_c) eq 0 or length(col1_s) eq 0 or length(col2_c) eq 0 or length(col2_s) eq 0 or length(col3_c) eq 0 or length(col3_s) eq 0
  echo "error: a Fourier measure failed"
  quit 1
end
if length(vsupply) eq 0 or length(ilogic) eq 0 or length(isupply) eq 0 or length(vlogic) eq 0 or length(icol) eq 0 or length(ibase) eq 0 or length(vcepeak) eq 0
  echo "error: a DC or peak measure failed"
  quit 1
end

* FIGURES
* Pin is the 3 dBm available from the source, the conservative choice.
* Pdc is all power drawn from VCC and VDD, the bias and the held logic levels included.
let pout = ((2*out_c/window)^2 + (2*out_s/window)^2)/(2*50)
let pin = amp^2/(8*50)
let pdc = -isupply*vsupply - ilogic*vlogic
let v1 = sqrt(col1_c^2 + col1_s^2)
if v1 le 0
  echo "error: no fundamental at the collector"
  quit 1
end
let v2_v1 = sqrt(col2_c^2 + col2_s^2)/v1
let v3_v1 = sqrt(col3_c^2 + col3_s^2)/v1
let pout_dbm = 10*log10(pout/1e-3)
let pin_dbm = 10*log10(pin/1e-3)
let pae_pct = 100*(pout - pin)/pdc
let vce_peak_v = vcepeak
let ib_dc_ua = ibase*1e6
let ic_dc_ma = icol*1e3
let gain_db = pout_dbm - pin_dbm
let freq_ghz = f0/1e9
print freq_ghz pin_dbm pae_pct pout_dbm gain_db vce_peak_v ib_dc_ua ic_dc_ma v2_v1 v3_v1

* COLLECTOR WAVEFORM
* Collector voltage and the array's collector current over the window, for
* the datasheet. The scale is set to the window last, since it ends the plot.
let icollector = i(l.xdut.xrf.xlneutral.l1) - i(l.xdut.xrf.xlead.l1)
let last = length(time) - 1
let first = length(time) - floor(mean(time ge $tstart)*length(time) + 0.5)
set first = "$&first"
set last = "$&last"
let time_window = time[$first,$last]
let vcollector_window = vcol[$first,$last]
let icollector_window = icollector[$first,$last]
setscale time_window
set wr_singlescale
set wr_vecnames
wrdata collector.txt vcollector_window icollector_window
.endc
.end
