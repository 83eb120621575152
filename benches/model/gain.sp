model gain: small-signal gain and quiescent currents of the RF path against the bias code
.csparam vdd_level={vdd}
.include circuit/iseran_pa.sp

* SUPPLIES
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}

* SOURCE AND LOAD
vrf source 0 dc 0 ac 1
rsource source rfin 50
rload rfout 0 50

xdut rfin rfout vcc vdd 0 iref c0 c1 c2 c3 c4 half pd cmpclk cmp ready iseran_pa_analog

.save v(vdd) v(vcc) v(rfout) i(vsupply) i(vlogic) i(l.xdut.xrf.xsupply.l1) v(xdut.vrep) v(xdut.vref)

.include benches/include/held_bias.sp

.control
* HELD CODE
* S21 into the 50 ohm load is twice the load voltage for a 1 V source
* behind 50 ohm. 13 points put 24 to 30 GHz on a 0.5 GHz grid.
let held = code
set held = "$&held"
ac lin 13 24e9 30e9
let s21_db = db(2*v(rfout))
let point = 0
while point lt length(s21_db)
  let f = real(frequency[point])
  let g = s21_db[point]
  echo "gain_point code=$held freq_hz=$&f s21_db=$&g"
  let point = point + 1
end

* CODES AFTER CALIBRATION
* Half cell on and PD high, as held. The gain is taken at a few codes.
foreach trial 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $trial
  reset
  op
  let ia = 1e3*i(l.xdut.xrf.xsupply.l1)
  let is = -1e3*i(vsupply)
  let il = -1e6*i(vlogic)
  echo "held_point code=$trial iarray_ma=$&ia isupply_ma=$&is ilogic_ua=$&il"
  if $trial eq 0 or $trial eq 8 or $trial eq 16 or $trial eq 24 or $trial eq 31
    ac lin 13 24e9 30e9
    let s21_db = db(2*v(rfout))
    let point = 0
    while point lt length(s21_db)
      let f = real(frequency[point])
      let g = s21_db[point]
      echo "gain_point code=$trial freq_hz=$&f s21_db=$&g"
      let point = point + 1
    end
  end
end

* CODES DURING THE SEARCH
* Half cell off and PD low, so the replica, the sense amplifier and the
* reference branches are on.
foreach trial 0 8 16 24 31
  alterparam code = $trial
  reset
  alter vpd dc = $&vdd_level
  alter vhalf dc = $&vdd_level
  op
  let ia = 1e3*i(l.xdut.xrf.xsupply.l1)
  let vrep = v(xdut.vrep)
  let vref = v(xdut.vref)
  echo "search_point code=$trial iarray_ma=$&ia vrep_v=$&vrep vref_v=$&vref"
end
.endc
.end
