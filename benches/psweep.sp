psweep: drive sweep of the RF path at 27 GHz
.param freq=27e9
.include circuit/pa_rf.sp

* SUPPLY
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}  ; logic rail, unused by the RF path
vmeter vcc pavcc dc 0  ; array collector current

* SOURCE AND LOAD
vrf source 0 dc 0 sin(0 0.1 {freq})
rsource source rfin 50
rload rfout 0 50

xpa rfin rfout pavcc 0 feed pa_rf
vbase feedstub feed dc 0

* BIAS STUB
iref vcc ref dc 750u
xref0 ref ref 0 0 npn13G2 nx=1
xref1 ref ref 0 0 npn13G2 nx=1
xref2 ref ref 0 0 npn13G2 nx=1
xref3 ref ref 0 0 npn13G2 nx=1
xref4 ref ref 0 0 npn13G2 nx=1
xref5 ref ref 0 0 npn13G2 nx=1
xref6 ref ref 0 0 npn13G2 nx=1
xref7 ref ref 0 0 npn13G2 nx=1
xfeed ref feedstub 0 rppd w=4u l=0.5u  ; about 50 ohm

.save v(vdd) i(vlogic) v(vcc) v(rfout) i(vsupply) i(vmeter)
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

* BIAS STUB SEARCH
* Scale the reference current until the array draws 6 mA.
let iset = 750e-6
let icollector = 0
let step = 0
while step lt 6
  alter iref dc = $&iset
  op
  let icollector = i(vmeter)
  let iset = iset * 6e-3 / icollector
  let step = step + 1
end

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
