psweep: drive sweep of the RF path at 27 GHz
.param freq=27e9
.param levels=3
.param pin_first_dbm=0
.param pin_step_db=3
.csparam drive_levels={levels}
.csparam drive_first={pin_first_dbm}
.csparam drive_step={pin_step_db}
.include circuit/iseran_pa.sp

* SUPPLIES
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}

* SOURCE AND LOAD
vrf source 0 dc 0 ac 1 sin(0 0.1 {freq})
rsource source rfin 50
rload rfout 0 50

xdut rfin rfout vcc vdd 0 iref c0 c1 c2 c3 c4 half pd cmpclk cmp ready iseran_pa_analog

.save v(vdd) i(vlogic) v(vcc) v(rfout) i(vsupply) i(l.xdut.xrf.xsupply.l1)
.options method=gear noinit

.include benches/include/held_bias.sp

.control
* SMALL-SIGNAL GAIN
* The 1 dB point is taken against the AC gain at f0, so that no drive level
* is spent on a reference.
let f0 = @vrf[sin][2]
set f0 = "$&f0"
ac lin 1 $f0 $f0
let gain_small_db = db(2*v(rfout))
set gain_small_db = "$&gain_small_db"

* DRIVE
* By default three levels at 0, 3 and 6 dBm, which bracket the peak PAE and
* the 1 dB point; the integrators' sweep sets more. Each level is 3 ns long
* and read over the last whole periods in 1 ns, as in the pae bench. The
* vectors that the levels share live in the const plot, so each transient
* can be dropped after it is read.
setplot const
let f0 = $f0
let period = 1/f0
let tstep = period/50
let tstop = 3e-9
let window = floor(1e-9*f0 + 0.5)*period
let tstart = tstop - window
let levels = drive_levels
let pin_dbm = drive_first + vector(levels)*drive_step
let pout_dbm = vector(levels)*0
let gain_db = vector(levels)*0
let pae = vector(levels)*0
let gain_small_db = $gain_small_db
let level = 0
let amp = 0
let pin = 0
let pout = 0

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
  if length(fourier_cos) eq 0 or length(fourier_sin) eq 0 or length(vsupply) eq 0 or length(isupply) eq 0 or length(ilogic) eq 0 or length(vlogic) eq 0
    echo "error: a measure failed"
    quit 1
  end
  let pout = ((2*fourier_cos/window)^2 + (2*fourier_sin/window)^2)/(2*50)
  let pout_dbm[level] = 10*log10(pout/1e-3)
  let gain_db[level] = pout_dbm[level] - pin_dbm[level]
  let pae[level] = 100*(pout - pin)/(-isupply*vsupply - ilogic*vlogic)
  let pin_level = pin_dbm[level]
  let pout_level = pout_dbm[level]
  let gain_level = gain_db[level]
  let pae_level = pae[level]
  echo "drive_level pin_dbm=$&pin_level pout_dbm=$&pout_level gain_db=$&gain_level pae_pct=$&pae_level"
  destroy
  setplot const
  let level = level + 1
end
print gain_small_db pin_dbm pout_dbm gain_db pae

* FIGURES
let pae_peak_pct = vecmax(pae)
.include benches/include/op1db.sp
print pae_peak_pct
if found eq 1
  print op1db_dbm
else
  echo "note: gain stays within 1 dB of its small-signal value up to the top level"
end
.endc
.end
