zload: collector impedance of the output network with the array biased
.include circuit/iseran_pa.sp

* SUPPLIES
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}

* TERMINATIONS
rsource rfin 0 50
rload rfout 0 50

xdut rfin rfout vcc vdd 0 iref c0 c1 c2 c3 c4 half pd cmpclk cmp ready iseran_pa_analog

* PROBE
* A unit AC current into the array's collector bus, so V is Z.
iprobe 0 xdut.xrf.collector dc 0 ac 1

.include benches/include/held_bias.sp

.control
* SWEEP
* 0.25 GHz steps from 10 GHz; point n is at 10 + n/4 GHz.
ac lin 361 10e9 100e9
let z = v(xdut.xrf.collector)
let zmag = mag(z)
let zre = real(z)
wrdata zload.txt zmag zre
if abs(real(frequency[56]) - 24e9) gt 1e6 or abs(real(frequency[320]) - 90e9) gt 1e6
  echo "error: sweep points off grid"
  quit 1
end

* EXTREMA
* First maximum above 35 GHz, the least value after it, and the next maximum.
* Keyword operators throughout, since > and < in a let are file redirections.
let index = 101
let stage = 0
while index lt length(zmag) - 1
  let before = index - 1
  let after = index + 1
  let here = zmag[index]
  let peak = here gt zmag[before] and here ge zmag[after]
  let dip = here lt zmag[before] and here le zmag[after]
  if stage eq 0 and peak
    let f_max1_ghz = real(frequency[index])/1e9
    let stage = 1
  else
    if stage eq 1 and dip
      let f_min_ghz = real(frequency[index])/1e9
      let stage = 2
    else
      if stage eq 2 and peak
        let f_max2_ghz = real(frequency[index])/1e9
        let stage = 3
      end
    end
  end
  let index = index + 1
end

* HARMONIC IMPEDANCES
* Each ratio is |Z(n f0)| over Re Z(f0).
let re_24g = zre[56]
let re_27g = zre[68]
let re_30g = zre[80]
if re_24g le 0 or re_27g le 0 or re_30g le 0
  echo "error: the collector load has no positive real part at f0"
  quit 1
end
let ratio_2f0_24g = zmag[152]/re_24g
let ratio_3f0_24g = zmag[248]/re_24g
let ratio_2f0_27g = zmag[176]/re_27g
let ratio_3f0_27g = zmag[284]/re_27g
let ratio_2f0_30g = zmag[200]/re_30g
let ratio_3f0_30g = zmag[320]/re_30g
let z_f0_27g_ohm = zmag[68]
let re_f0_27g_ohm = re_27g
print z_f0_27g_ohm re_f0_27g_ohm
print ratio_2f0_24g ratio_3f0_24g ratio_2f0_27g ratio_3f0_27g ratio_2f0_30g ratio_3f0_30g
* Extrema that are not found are left unprinted, so a row on them fails
* while the ratios stay readable.
if stage eq 3
  print f_max1_ghz f_min_ghz f_max2_ghz
else
  echo "note: fewer than two maxima with a minimum between them from 35 to 100 GHz"
end
.endc
.end
