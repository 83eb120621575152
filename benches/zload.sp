zload: collector impedance of the output network with the array biased
.include circuit/pa_rf.sp

* SUPPLY
vsupply vcc 0 {vcc}
vlogic vdd 0 {vdd}  ; logic rail, unused by the RF path
vmeter vcc pavcc dc 0  ; array collector current

* TERMINATIONS
rsource rfin 0 50
rload rfout 0 50

xpa rfin rfout pavcc 0 feed pa_rf
vbase feedstub feed dc 0

* PROBE
* A unit AC current into the array's collector bus, so V is Z.
iprobe 0 xpa.collector dc 0 ac 1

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

.control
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

* SWEEP
* 0.25 GHz steps from 10 GHz; point n is at 10 + n/4 GHz.
ac lin 361 10e9 100e9
let z = v(xpa.collector)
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
