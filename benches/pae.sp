pae: power-added efficiency of the RF path at one frequency, 3 dBm available
.param freq=27e9
.param pavail_dbm=3
.param amplitude={sqrt(8*50*1e-3*pow(10, pavail_dbm/10))}
.include circuit/pa_rf.sp

* SUPPLY
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}  ; logic rail, unused by the RF path
vmeter vcc pavcc dc 0  ; array collector current

* SOURCE AND LOAD
vrf source 0 dc 0 sin(0 {amplitude} {freq})
rsource source rfin 50
rload rfout 0 50

xpa rfin rfout pavcc 0 feed pa_rf
vbase feedstub feed dc 0  ; array base current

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

.save v(vdd) i(vlogic) v(vcc) v(rfout) v(xpa.collector) v(xpa.emitter) i(vsupply) i(vmeter) i(vbase)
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
let iq_ma = icollector*1e3
print iq_ma

* TRANSIENT
tran $&tstep $&tstop 0 $&tstep

* FIGURES
* Pout is the fundamental into the load, from a Fourier integral over the window.
* Pin is the 3 dBm available from the source, the conservative choice.
* Pdc is all power drawn from VCC and VDD, the bias included.
let vcos = v(rfout)*cos(2*pi*f0*time)
let vsin = v(rfout)*sin(2*pi*f0*time)
meas tran fourier_cos integ vcos from=$&tstart to=$&tstop
meas tran fourier_sin integ vsin from=$&tstart to=$&tstop
meas tran vsupply avg v(vcc) from=$&tstart to=$&tstop
meas tran isupply avg i(vsupply) from=$&tstart to=$&tstop
meas tran ilogic avg i(vlogic) from=$&tstart to=$&tstop
meas tran vlogic avg v(vdd) from=$&tstart to=$&tstop
meas tran icol avg i(vmeter) from=$&tstart to=$&tstop
meas tran ibase avg i(vbase) from=$&tstart to=$&tstop
let vce = v(xpa.collector) - v(xpa.emitter)
meas tran vcepeak max vce from=$&tstart to=$&tstop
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
