zload: collector impedance of the output network with the array biased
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

* TERMINATIONS
rsource rfin 0 50
rload rfout 0 50

xdut rfin rfout vcc vdd 0 iref c0 c1 c2 c3 c4 half pd cmpclk cmp ready iseran_pa_analog

* PROBE
* A unit AC current into the array's collector bus, so V is Z.
iprobe 0 xdut.xrf.collector dc 0 ac 1

.control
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
* 0.25 GHz steps from 10 GHz; point n is at 10 + n/4 GHz.
ac lin 361 10e9 100e9
let z = v(xdut.xrf.collector)
let zmag = mag(z)
let zre = real(z)
if abs(real(frequency[56]) - 24e9) gt 1e6 or abs(real(frequency[320]) - 90e9) gt 1e6
  echo "error: sweep points off grid"
  quit 1
end

* EXTREMA
* First maximum above 35 GHz, the least value after it, and the next maximum.
let zmax1_ghz = 0
let zmin_ghz = 0
let zmax2_ghz = 0
let index = 101
let stage = 0
while index lt length(zmag) - 1
  let before = index - 1
  let after = index + 1
  let here = zmag[index]
  let below = zmag[before]
  let above = zmag[after]
  * Keyword operators here, since > and < in a let are file redirections.
  let peak = here gt below and here ge above
  let dip = here lt below and here le above
  if stage eq 0 and peak
    let zmax1_ghz = real(frequency[index])/1e9
    let stage = 1
  else
    if stage eq 1 and dip
      let zmin_ghz = real(frequency[index])/1e9
      let stage = 2
    else
      if stage eq 2 and peak
        let zmax2_ghz = real(frequency[index])/1e9
        let stage = 3
      end
    end
  end
  let index = index + 1
end
if stage lt 3
  echo "note: fewer than three extrema from 35 to 100 GHz"
end

* HARMONIC IMPEDANCES
let z_f0_24g_ohm = zmag[56]
let re_f0_24g_ohm = zre[56]
let z2f0_24g_ohm = zmag[152]
let z3f0_24g_ohm = zmag[248]
let z_f0_27g_ohm = zmag[68]
let re_f0_27g_ohm = zre[68]
let z2f0_27g_ohm = zmag[176]
let z3f0_27g_ohm = zmag[284]
let z_f0_30g_ohm = zmag[80]
let re_f0_30g_ohm = zre[80]
let z2f0_30g_ohm = zmag[200]
let z3f0_30g_ohm = zmag[320]
let ratio_2f0_24g = z2f0_24g_ohm/re_f0_24g_ohm
let ratio_3f0_30g = z3f0_30g_ohm/re_f0_30g_ohm
if stage gt 0
  print zmax1_ghz
end
if stage gt 1
  print zmin_ghz
end
if stage gt 2
  print zmax2_ghz
end
print z_f0_24g_ohm re_f0_24g_ohm z2f0_24g_ohm z3f0_24g_ohm
print z_f0_27g_ohm re_f0_27g_ohm z2f0_27g_ohm z3f0_27g_ohm
print z_f0_30g_ohm re_f0_30g_ohm z2f0_30g_ohm z3f0_30g_ohm
print ratio_2f0_24g ratio_3f0_30g
.endc
.end
