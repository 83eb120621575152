* OP1dB is interpolated where the gain first falls 1 dB below the small-signal
* gain, between the AC point (taken as Pout = gain - 20 dBm) and the drive
* levels. It reads gain_small_db, levels, gain_db and pout_dbm.
let target = gain_small_db - 1
let found = 0
let level = 0
let gain_before = gain_small_db
let pout_before = gain_small_db - 20
while level lt levels
  if found eq 0 and gain_db[level] le target
    let share = (gain_before - target)/(gain_before - gain_db[level])
    let op1db_dbm = pout_before + share*(pout_dbm[level] - pout_before)
    let found = 1
  end
  let gain_before = gain_db[level]
  let pout_before = pout_dbm[level]
  let level = level + 1
end
