psweep: drive sweep of the RF path at 27 GHz
.param freq=27e9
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
vrf source 0 dc 0 sin(0 0.1 {freq})
rsource source rfin 50
rload rfout 0 50

xdut rfin rfout vcc vdd 0 iref c0 c1 c2 c3 c4 half pd cmpclk cmp ready iseran_pa_analog

.save v(vdd) i(vlogic) v(vcc) v(rfout) i(vsupply) i(l.xdut.xrf.xout.xsupply.l1)
.options method=gear noinit

.control
* DRIVE
* Each level runs 5 ns and is read over the last whole periods in 1 ns.
let f0 = @vrf[sin][2]
let period = 1/f0
let tstep = period/50
let tstop = 5e-9
let window = floor(1e-9*f0 + 0.5)*period
let tstart = tstop - window
let levels = 12
let pin_dbm = vector(levels)*2 - 10
let pout_dbm = vector(levels)*0
let gain_db = vector(levels)*0
let pae = vector(levels)*0
let level = 0
let amp = 0
let pin = 0
let pout = 0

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

* SWEEP
* Pout is the fundamental into the load, from a Fourier integral over the window;
* Pin is the power available from the source.
while level lt levels
  let pin = 1e-3*10^(pin_dbm[level]/10)
  let amp = sqrt(8*50*pin)
  alter @vrf[sin] = [ 0 $&amp $&f0 ]
  tran $&tstep $&tstop 0 $&tstep
  let vcos = v(rfout)*cos(2*pi*f0*time)
  let vsin = v(rfout)*sin(2*pi*f0*time)
  meas tran fourier_cos integ vcos from=$&tstart to=$&tstop
  meas tran fourier_sin integ vsin from=$&tstart to=$&tstop
  meas tran vsupply avg v(vcc) from=$&tstart to=$&tstop
  meas tran isupply avg i(vsupply) from=$&tstart to=$&tstop
  meas tran ilogic avg i(vlogic) from=$&tstart to=$&tstop
  meas tran vlogic avg v(vdd) from=$&tstart to=$&tstop
  let pout = ((2*fourier_cos/window)^2 + (2*fourier_sin/window)^2)/(2*50)
  let pout_dbm[level] = 10*log10(pout/1e-3)
  let gain_db[level] = pout_dbm[level] - pin_dbm[level]
  let pae[level] = 100*(pout - pin)/(-isupply*vsupply - ilogic*vlogic)
  destroy
  let level = level + 1
end
print pin_dbm pout_dbm gain_db pae

* FIGURES
* OP1dB is interpolated where the gain falls 1 dB below its value at the lowest drive.
let pae_peak_pct = vecmax(pae)
let target = gain_db[0] - 1
let op1db_dbm = 0
let found = 0
let level = 1
while level lt levels
  let previous = level - 1
  if found eq 0 and gain_db[level] le target
    let share = (gain_db[previous] - target)/(gain_db[previous] - gain_db[level])
    let op1db_dbm = pout_dbm[previous] + share*(pout_dbm[level] - pout_dbm[previous])
    let found = 1
  end
  let level = level + 1
end
print pae_peak_pct
if found eq 1
  print op1db_dbm
else
  echo "note: gain stays within 1 dB of its small-signal value up to the top level"
end
.endc
.end
