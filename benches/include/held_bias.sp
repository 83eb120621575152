* HOST REFERENCE
* 50 uA out of the pin; compliance ends near 50 mV as a real mirror's would
biref iref 0 i={50u*min(1,max(0,v(iref)/50m))}

* HELD LOGIC OUTPUTS
* The code under search, half cell on and PD high, as after calibration.
* Each output hangs from the VDD rail, so vlogic carries what it draws, and
* each source holds its output's drop below VDD.
.param code=16
vcode0 vdd c0 dc {vdd*(1 - floor(code/1) + 2*floor(code/2))}
vcode1 vdd c1 dc {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vcode2 vdd c2 dc {vdd*(1 - floor(code/4) + 2*floor(code/8))}
vcode3 vdd c3 dc {vdd*(1 - floor(code/8) + 2*floor(code/16))}
vcode4 vdd c4 dc {vdd*(1 - floor(code/16) + 2*floor(code/32))}
vhalf vdd half dc 0
vpd vdd pd dc 0
vcmpclk vdd cmpclk dc {vdd}

.control
* BIAS SEARCH
* Successive approximation for the highest code at or under 6 mA, then the
* nearer of it and the code above. The last rejected trial is always the
* code above, so only code 0 needs a sixth operating point. The array current
* is read in the supply coil, which carries the collectors alone, so a deck
* that limits its saved vectors must save that current.
set accepted = 0
set ilow = 0
set ihigh = 0
foreach weight 16 8 4 2 1
  let trial = $accepted + $weight
  alterparam code = $&trial
  reset
  op
  let iarray = -1
  let iarray = i(l.xdut.xrf.xsupply.l1)
  if iarray lt 0
    echo "error: the array current cannot be read from the supply coil"
    quit 1
  end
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
  let iarray = -1
  let iarray = i(l.xdut.xrf.xsupply.l1)
  if iarray lt 0
    echo "error: the array current cannot be read from the supply coil"
    quit 1
  end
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
.endc
