sparams: S-parameters, K and mu of the RF path from 1 to 90 GHz
.include circuit/iseran_pa.sp

* SUPPLIES
* The VCC lead stands for the package, 1 nH and 0.1 ohm. The link shorts it for
* the main sweep and is opened for the sweep with the lead.
vsupply supply 0 {vcc}
rlead supply pin 0.1
llead pin vcc 1n
rlink supply vcc 1u
vlogic vdd 0 {vdd}

* PORTS
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout vcc vdd 0 iref c0 c1 c2 c3 c4 half pd cmpclk cmp ready iseran_pa_analog

.include benches/include/held_bias.sp

.control
* SWEEPS
* Case 0 is the RF path on an ideal supply, case 1 adds the VCC lead, and
* cases 2 and 3 set every coil's Q to 10 and to 25.
* 0.5 GHz steps put 24, 27 and 30 GHz on points 46, 52 and 58.
foreach case 0 1 2 3
  if $case eq 1
    alter rlink = 1e9
  end
  if $case eq 2
    alterparam coil q = 10
    reset
  end
  if $case eq 3
    alterparam coil q = 25
    reset
  end
  sp lin 179 1e9 90e9
  if $case eq 0
    let Rbase = 50
    wrs2p pa_rf.s2p
  end

  * STABILITY
  * Rollett K, load-side mu and source-side mu.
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
  let skew_r = real(s11) - (det_r*real(s22) + det_i*imag(s22))
  let skew_i = imag(s11) - (det_i*real(s22) - det_r*imag(s22))
  let edwards_source = (1 - mag(s22)^2) / (sqrt(skew_r^2 + skew_i^2) + cross)
  let k_least = vecmin(rollett)
  let mu_least = vecmin(edwards)
  set k_least_$case = "$&k_least"
  set mu_least_$case = "$&mu_least"

  if $case eq 0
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
    let k_min = k_least
    let mu_min = mu_least
    let mu_source_min = vecmin(edwards_source)

    * WORST POINTS
    * The in-band mu leaves out the points where either port reflects 0.98 or
    * more, near the DC blocks, where mu tends to 1 whatever the stage does.
    let worst = 0
    let inband = -1
    let index = 0
    while index lt length(edwards)
      if edwards[index] lt edwards[worst]
        let worst = index
      end
      if mag(s11[index]) lt 0.98 and mag(s22[index]) lt 0.98
        if inband lt 0
          let inband = index
        else
          if edwards[index] lt edwards[inband]
            let inband = index
          end
        end
      end
      let index = index + 1
    end
    if inband lt 0
      echo "error: no point of the sweep has both reflections under 0.98"
      quit 1
    end
    let mu_min_ghz = real(frequency[worst])/1e9
    let mu_inband_min = edwards[inband]
    let mu_inband_ghz = real(frequency[inband])/1e9
    print s21_27g_db s11_max_db s22_27g_db k_min mu_min mu_min_ghz
    print mu_inband_min mu_inband_ghz mu_source_min

    * INTERIOR MINIMUM
.include benches/include/interior_min.sp
    if interior_found eq 1
      let mu_interior_min = interior_min
      let mu_interior_ghz = interior_ghz
      print mu_interior_min mu_interior_ghz
    else
      echo "note: mu has no minimum inside the sweep, only at its ends"
    end
    wrdata mu.txt edwards rollett s21db s11db
  end
end

* FIGURES UNDER LEAD AND Q SPREAD
let k_min_lead = $k_least_1
let mu_min_lead = $mu_least_1
let k_min_q10 = $k_least_2
let mu_min_q10 = $mu_least_2
let k_min_q25 = $k_least_3
let mu_min_q25 = $mu_least_3
print k_min_lead mu_min_lead k_min_q10 mu_min_q10 k_min_q25 mu_min_q25
.endc
.end
