mismatch: collector peak and PAE at 27 GHz into a 2:1 VSWR load of any phase
.param freq=27e9
.param pavail_dbm=3
.param phase=0
.param t_drive=2n
.csparam drive_s={t_drive}
.param amplitude={sqrt(8*50*1e-3*pow(10,pavail_dbm/10))}
.include circuit/iseran_pa.sp

* SUPPLIES
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}

* SOURCE
vrf source 0 dc 0 sin(0 {amplitude} {freq})
rsource source rfin 50

* MISMATCHED LOAD
* The antenna is set per phase to the impedance of a reflection of 1/3 at
* f0, a resistor in series with a coil or a capacitor. The other element is
* left at 1 nF or 1 fH, which the formulas allow for.
* Do not replace it by a 50 ohm line into 100 ohm. Behind a tline, runs stop
* with "timestep too small" in the array at VCE near 0.1 V in two to five
* phases of eight at fast, with gear or trap, gmin 1e-9, abstol 1e-7, pivrel
* 0.1 or a finer step, and these elements carry every phase on pae's settings.
.param angle={phase*3.14159265358979/180}
.param reflection_re={cos(angle)/3}
.param reflection_im={sin(angle)/3}
.param denominator={pow(1-reflection_re, 2) + pow(reflection_im, 2)}
.param rantenna={50*(1 - pow(reflection_re, 2) - pow(reflection_im, 2))/denominator}
.param xantenna={100*reflection_im/denominator}
.param omega={2*3.14159265358979*freq}
.param lantenna={xantenna >= 0 ? (xantenna + 1/(omega*1n))/omega : 1f}
.param cantenna={xantenna >= 0 ? 1n : 1/(omega*(omega*1f - xantenna))}
lseries rfout series {lantenna}
cseries series antenna {cantenna}
rload antenna 0 {rantenna}

xdut rfin rfout vcc vdd 0 iref c0 c1 c2 c3 c4 half pd cmpclk cmp ready iseran_pa_analog

.save v(vdd) i(vlogic) v(vcc) v(antenna) v(xdut.xrf.collector) v(xdut.xrf.emitter) i(vsupply)
+ i(l.xdut.xrf.xsupply.l1) i(l.xdut.xrf.xchoke.l1)
.options method=gear noinit

.include benches/include/held_bias.sp

.control
* DRIVE
* 2 ns of drive, read over the last whole periods in 1 ns. At fast, phases 0
* and 315, the peak reads about 0.03 V above a 3 ns drive (t_drive=3n), and a
* run takes about 110 CPU seconds against 150.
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

* A run that stops short prints no figure, so its rows read as not measured.
let tend = time[length(time) - 1]
if tend lt $tstop*(1 - 1e-6)
  echo "error: the transient stopped before the end of the drive"
  quit 1
end

* FOURIER INTEGRALS
let f0 = $f0
let amp = $amp
let window = $window
let vant = v(antenna)
let ant_cos = vant*cos(2*pi*f0*time)
let ant_sin = vant*sin(2*pi*f0*time)
meas tran ant_c integ ant_cos from=$tstart to=$tstop
meas tran ant_s integ ant_sin from=$tstart to=$tstop

* DC AND PEAK
meas tran vsupply avg v(vcc) from=$tstart to=$tstop
meas tran isupply avg i(vsupply) from=$tstart to=$tstop
meas tran ilogic avg i(vlogic) from=$tstart to=$tstop
meas tran vlogic avg v(vdd) from=$tstart to=$tstop
meas tran ibase avg i(l.xdut.xrf.xchoke.l1) from=$tstart to=$tstop
let vce = v(xdut.xrf.collector) - v(xdut.xrf.emitter)
meas tran vcepeak max vce from=$tstart to=$tstop
if length(ant_c) eq 0 or length(ant_s) eq 0
  echo "error: a Fourier measure failed"
  quit 1
end
if length(vsupply) eq 0 or length(ilogic) eq 0 or length(isupply) eq 0 or length(vlogic) eq 0 or length(ibase) eq 0 or length(vcepeak) eq 0
  echo "error: a DC or peak measure failed"
  quit 1
end

* FIGURES
let pout = ((2*ant_c/window)^2 + (2*ant_s/window)^2)/(2*@rload[resistance])
let pin = amp^2/(8*50)
let pdc = -isupply*vsupply - ilogic*vlogic
let pout_dbm = 10*log10(pout/1e-3)
let pae_pct = 100*(pout - pin)/pdc
let vce_peak_v = vcepeak
let ib_dc_ua = ibase*1e6
print pout_dbm pae_pct vce_peak_v ib_dc_ua
.endc
.end
