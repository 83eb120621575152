pae: power-added efficiency of the RF path at one frequency, 3 dBm available
.param freq=27e9
.param pavail_dbm=3
.param amplitude={sqrt(8*50*1e-3*pow(10, pavail_dbm/10))}
.include circuit/iseran_pa.sp
.param code=16

* SUPPLIES
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}

* HOST REFERENCE
* 50 uA out of the pin; compliance ends near 50 mV as a real mirror's would
biref iref 0 i={50u*min(1,max(0,v(iref)/50m))}

* HELD LOGIC OUTPUTS
* The code under search, half cell on and PD high, as after calibration.
* Each output hangs from the VDD rail, so vlogic carries what it draws, and
* each source holds its output's drop below VDD.
vcode0 vdd c0 dc {vdd*(1 - floor(code/1) + 2*floor(code/2))}
vcode1 vdd c1 dc {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vcode2 vdd c2 dc {vdd*(1 - floor(code/4) + 2*floor(code/8))}
vcode3 vdd c3 dc {vdd*(1 - floor(code/8) + 2*floor(code/16))}
vcode4 vdd c4 dc {vdd*(1 - floor(code/16) + 2*floor(code/32))}
vhalf vdd half dc 0
vpd vdd pd dc 0
vcmpclk vdd cmpclk dc {vdd}

* SOURCE AND LOAD
vrf source 0 dc 0 sin(0 {amplitude} {freq})
rsource source rfin 50
rload rfout 0 50

xdut rfin rfout vcc vdd 0 iref c0 c1 c2 c3 c4 half pd cmpclk cmp ready iseran_pa_analog

* The supply coil carries the array's collector current and the choke its base current.
.save v(vdd) i(vlogic) v(vcc) v(rfout) v(xdut.xrf.collector) v(xdut.xrf.emitter) i(vsupply)
+ i(l.xdut.xrf.xout.xsupply.l1) i(l.xdut.xrf.xchoke.l1)
.options method=gear noinit

.control
* DRIVE
* 20 ns of drive, read over the last whole periods in 2 ns, after the array's
* thermal time constant of about 5 ns.
let f0 = @vrf[sin][2]
let amp = @vrf[sin][1]
let period = 1/f0
let tstep = period/50
let tstop = 20e-9
let window = floor(2e-9*f0 + 0.5)*period
let tstart = tstop - window
set f0 = "$&f0"
set amp = "$&amp"
set tstep = "$&tstep"
set tstop = "$&tstop"
set window = "$&window"
set tstart = "$&tstart"

* BIAS SEARCH
* Successive approximation for the highest code at or under 6 mA, then the
* nearer of it and the code above. The last rejected trial is always the
* code above, so only code 0 needs a sixth operating point.
set accepted = 0
set ilow = 0
set ihigh = 0
foreach weight 16 8 4 2 1
  let trial = $accepted + $weight
  alterparam code = $&trial
  reset
  op
  let iarray = i(l.xdut.xrf.xout.xsupply.l1)
  if iarray le 6e-3
    set accepted = "$&trial"
    set ilow = "$&iarray"
  else
    set ihigh = "$&iarray"
  end
end
if $accepted eq 0
  alterparam code = 0
  reset
  op
  let iarray = i(l.xdut.xrf.xout.xsupply.l1)
  set ilow = "$&iarray"
end
let code = $accepted
let iarray = $ilow
if $accepted lt 31
  if $ihigh - 6e-3 lt 6e-3 - $ilow
    let code = $accepted + 1
    let iarray = $ihigh
  end
end
let iq_ma = iarray*1e3
print code iq_ma
if abs(iq_ma - 6) gt 0.6
  echo "error: no code brings the array within 10% of 6 mA"
  quit 1
end
alterparam code = $&code
reset

* TRANSIENT
tran $tstep $tstop 0 $tstep

* FIGURES
* Pout is the fundamental into the load, from a Fourier integral over the window.
* Pin is the 3 dBm available from the source, the conservative choice.
* Pdc is all power drawn from VCC and VDD, the bias and the held logic levels included.
let f0 = $f0
let amp = $amp
let window = $window
let vcos = v(rfout)*cos(2*pi*f0*time)
let vsin = v(rfout)*sin(2*pi*f0*time)
meas tran fourier_cos integ vcos from=$tstart to=$tstop
meas tran fourier_sin integ vsin from=$tstart to=$tstop
meas tran vsupply avg v(vcc) from=$tstart to=$tstop
meas tran isupply avg i(vsupply) from=$tstart to=$tstop
meas tran ilogic avg i(vlogic) from=$tstart to=$tstop
meas tran vlogic avg v(vdd) from=$tstart to=$tstop
meas tran icol avg i(l.xdut.xrf.xout.xsupply.l1) from=$tstart to=$tstop
meas tran ibase avg i(l.xdut.xrf.xchoke.l1) from=$tstart to=$tstop
let vce = v(xdut.xrf.collector) - v(xdut.xrf.emitter)
meas tran vcepeak max vce from=$tstart to=$tstop
if length(fourier_cos) eq 0 or length(fourier_sin) eq 0 or length(vsupply) eq 0 or length(ilogic) eq 0 or length(isupply) eq 0 or length(icol) eq 0 or length(ibase) eq 0 or length(vcepeak) eq 0
  echo "error: a measure failed"
  quit 1
end
let a1 = 2*fourier_cos/window
let b1 = 2*fourier_sin/window
let pout = (a1^2 + b1^2)/(2*50)
let pin = amp^2/(8*50)
let pdc = -isupply*vsupply - ilogic*vlogic
let pout_dbm = 10*log10(pout/1e-3)
let pin_dbm = 10*log10(pin/1e-3)
let pae_pct = 100*(pout - pin)/pdc
let vce_peak_v = vcepeak
let ib_dc_ua = ibase*1e6
let ic_dc_ma = icol*1e3
let gain_db = pout_dbm - pin_dbm
let freq_ghz = f0/1e9
print freq_ghz pin_dbm pae_pct pout_dbm gain_db vce_peak_v ib_dc_ua ic_dc_ma
.endc
.end
