sparams: S-parameters, K and mu of the RF path from 1 to 90 GHz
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

* PORTS
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout vcc vdd 0 iref c0 c1 c2 c3 c4 half pd cmpclk cmp ready iseran_pa_analog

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
* 0.5 GHz steps put 24, 27 and 30 GHz on points 46, 52 and 58.
sp lin 179 1e9 90e9
let Rbase = 50
wrs2p pa_rf.s2p

let s11 = s_1_1
let s12 = s_1_2
let s21 = s_2_1
let s22 = s_2_2
let det_r = real(s11*s22 - s12*s21)
let det_i = imag(s11*s22 - s12*s21)
let cross = mag(s12*s21)
let rollett = (1 - mag(s11)^2 - mag(s22)^2 + det_r^2 + det_i^2) / (2*cross)
let skew_r = real(s22) - (det_r*real(s11) + det_i*imag(s11))
let skew_i = imag(s22) - (det_i*real(s11) - det_r*imag(s11))
let edwards = (1 - mag(s11)^2) / (sqrt(skew_r^2 + skew_i^2) + cross)

* FIGURES
let f27 = real(frequency[52])
let f24 = real(frequency[46])
let f30 = real(frequency[58])
if abs(f27 - 27e9) gt 1e6 or abs(f24 - 24e9) gt 1e6 or abs(f30 - 30e9) gt 1e6
  echo "error: sweep points off grid"
  quit 1
end
let s21db = db(s21)
let s11db = db(s11)
let s22db = db(s22)
let s21_27g_db = s21db[52]
let s11_max_db = vecmax(s11db[46,58])
let s22_27g_db = s22db[52]
let k_min = vecmin(rollett)
let mu_min = vecmin(edwards)
let worst = 0
let index = 0
while index lt length(edwards)
  if edwards[index] lt edwards[worst]
    let worst = index
  end
  let index = index + 1
end
let mu_min_ghz = real(frequency[worst])/1e9
print s21_27g_db s11_max_db s22_27g_db k_min mu_min mu_min_ghz
wrdata mu.txt edwards rollett s21db s11db
.endc
.end
