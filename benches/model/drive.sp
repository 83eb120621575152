model drive: drive levels of the RF path at one frequency, held code
.param drive_freq=27e9
.include circuit/iseran_pa.sp

* SUPPLIES
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}

* SOURCE AND LOAD
vrf source 0 dc 0 sin(0 0.1 {drive_freq})
rsource source rfin 50
rload rfout 0 50

xdut rfin rfout vcc vdd 0 iref c0 c1 c2 c3 c4 half pd cmpclk cmp ready iseran_pa_analog

.save v(vdd) i(vlogic) v(vcc) v(rfout) i(vsupply) i(l.xdut.xrf.xsupply.l1)
.options method=gear noinit

.include benches/include/held_bias.sp

.control
* DRIVE LEVELS
* Four levels, each 3 ns long and read over the last whole periods in 1 ns,
* as in the pae bench. 3 dBm at 27 GHz is the model's check run, so the
* 27 GHz fit takes 0 dBm in its place. The vectors that the levels share
* live in the const plot, so each transient can be dropped after it is
* read. Negative levels stand in parentheses, since compose would otherwise
* subtract them from the value before.
let f0 = @vrf[sin][2]
set drive_hz = "$&f0"
setplot const
let f0 = $drive_hz
if abs(f0 - 27e9) lt 1e3
  compose levels values (-9) (-3) 0 6
else
  compose levels values (-9) (-3) 3 6
end
let period = 1/f0
let tstep = period/50
let tstop = 3e-9
let window = floor(1e-9*f0 + 0.5)*period
let tstart = tstop - window
let level = 0
while level lt length(levels)
  let pin_dbm = levels[level]
  let pin = 1e-3*10^(pin_dbm/10)
  let amp = sqrt(8*50*pin)
  alter @vrf[sin] = [ 0 $&amp $&f0 ]
  tran $&tstep $&tstop 0 $&tstep

  * Pout is the fundamental into the load, from a Fourier integral over
  * the window; Pin is the power available from the source.
  let vcos = v(rfout)*cos(2*pi*f0*time)
  let vsin = v(rfout)*sin(2*pi*f0*time)
  meas tran fourier_cos integ vcos from=$&tstart to=$&tstop
  meas tran fourier_sin integ vsin from=$&tstart to=$&tstop
  meas tran vsupply avg v(vcc) from=$&tstart to=$&tstop
  meas tran isupply avg i(vsupply) from=$&tstart to=$&tstop
  meas tran iarray avg i(l.xdut.xrf.xsupply.l1) from=$&tstart to=$&tstop
  meas tran ilogic avg i(vlogic) from=$&tstart to=$&tstop
  meas tran vlogic avg v(vdd) from=$&tstart to=$&tstop
  if length(fourier_cos) eq 0 or length(fourier_sin) eq 0 or length(vsupply) eq 0 or length(isupply) eq 0 or length(iarray) eq 0 or length(ilogic) eq 0 or length(vlogic) eq 0
    echo "error: a measure failed"
    quit 1
  end
  let pout = ((2*fourier_cos/window)^2 + (2*fourier_sin/window)^2)/(2*50)
  let pdc = -isupply*vsupply - ilogic*vlogic
  let pout_dbm = 10*log10(pout/1e-3)
  let pdc_mw = 1e3*pdc
  let pae_pct = 100*(pout - pin)/pdc
  let isupply_ma = -1e3*isupply
  let iarray_ma = 1e3*iarray
  let ilogic_ua = -1e6*ilogic
  echo "drive_point freq_hz=$&f0 pin_dbm=$&pin_dbm pout_dbm=$&pout_dbm pdc_mw=$&pdc_mw pae_pct=$&pae_pct isupply_ma=$&isupply_ma iarray_ma=$&iarray_ma ilogic_ua=$&ilogic_ua"
  destroy
  setplot const
  let level = level + 1
end
.endc
.end
