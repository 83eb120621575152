* Tian's return ratio from a voltage injection (v1, i1) and a current
* injection (v2, i2) at one point of the loop, in the current AC plot. The
* margin is read where the gain first falls through 0 dB, between sweep
* points; unity_hz stays -1 when it never does.
let tian = 2*(i1*v2 - v1*i2) + v1 + i2
let loop = -1/(1 - 1/tian)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let loop_gain_db = loop_db[0]
let unity_hz = -1
let margin_deg = 0
let point = 1
while point lt length(loop_db)
  if unity_hz lt 0 and loop_db[point - 1] gt 0 and loop_db[point] le 0
    let share = loop_db[point - 1]/(loop_db[point - 1] - loop_db[point])
    let below = real(frequency[point - 1])
    let above = real(frequency[point])
    let unity_hz = below + share*(above - below)
    let margin_deg = 180 + loop_phase[point - 1] + share*(loop_phase[point] - loop_phase[point - 1])
  end
  let point = point + 1
end
