op1db: known answers of the interpolation
* A resistor and its operating point, since ngspice in batch mode fails a
* deck without a circuit or an analysis
rdummy 1 0 1k
.control
op
* CROSSING BETWEEN TWO LEVELS
* Target 9 dB; 9.5 dB at 9.5 dBm, 8.5 dB at 11.5 dBm: halfway, 10.5 dBm
let gain_small_db = 10
let levels = 3
compose gain_db values 9.5 8.5 7
compose pout_dbm values 9.5 11.5 13
.include benches/include/op1db.sp
echo "between_levels = $&op1db_dbm"

* CROSSING BEFORE THE FIRST LEVEL
* From the AC point (-10 dBm) to 8 dB at 8 dBm: halfway, -1 dBm
compose gain_db values 8 7 6
compose pout_dbm values 8 10 12
.include benches/include/op1db.sp
echo "before_first = $&op1db_dbm"

* FIRST OF TWO CROSSINGS
* Expansion to 10.5 dB, then 8.5 dB at 11.5 dBm, back to 9.5 dB and down to 8 dB
* at 17 dBm: the first crossing, three quarters on, gives 11.25 dBm
let levels = 4
compose gain_db values 10.5 8.5 9.5 8
compose pout_dbm values 10.5 11.5 15.5 17
.include benches/include/op1db.sp
echo "first_crossing = $&op1db_dbm"

* NO CROSSING
let levels = 3
compose gain_db values 9.8 9.5 9.2
compose pout_dbm values 9.8 12.5 15.2
.include benches/include/op1db.sp
echo "never_found = $&found"
.endc
.end
