.subckt pa_array c b e vss
* DEVICES
* 64 separate instances so that each draws its own mismatch
* nx=1 keeps the class AB peak near 1.1 mA a device, inside 3 mA
xq0 c b e vss npn13G2 nx=1
xq1 c b e vss npn13G2 nx=1
xq2 c b e vss npn13G2 nx=1
xq3 c b e vss npn13G2 nx=1
xq4 c b e vss npn13G2 nx=1
xq5 c b e vss npn13G2 nx=1
xq6 c b e vss npn13G2 nx=1
xq7 c b e vss npn13G2 nx=1
xq8 c b e vss npn13G2 nx=1
xq9 c b e vss npn13G2 nx=1
xq10 c b e vss npn13G2 nx=1
xq11 c b e vss npn13G2 nx=1
xq12 c b e vss npn13G2 nx=1
xq13 c b e vss npn13G2 nx=1
xq14 c b e vss npn13G2 nx=1
xq15 c b e vss npn13G2 nx=1
xq16 c b e vss npn13G2 nx=1
xq17 c b e vss npn13G2 nx=1
xq18 c b e vss npn13G2 nx=1
xq19 c b e vss npn13G2 nx=1
xq20 c b e vss npn13G2 nx=1
xq21 c b e vss npn13G2 nx=1
xq22 c b e vss npn13G2 nx=1
xq23 c b e vss npn13G2 nx=1
xq24 c b e vss npn13G2 nx=1
xq25 c b e vss npn13G2 nx=1
xq26 c b e vss npn13G2 nx=1
xq27 c b e vss npn13G2 nx=1
xq28 c b e vss npn13G2 nx=1
xq29 c b e vss npn13G2 nx=1
xq30 c b e vss npn13G2 nx=1
xq31 c b e vss npn13G2 nx=1
xq32 c b e vss npn13G2 nx=1
xq33 c b e vss npn13G2 nx=1
xq34 c b e vss npn13G2 nx=1
xq35 c b e vss npn13G2 nx=1
xq36 c b e vss npn13G2 nx=1
xq37 c b e vss npn13G2 nx=1
xq38 c b e vss npn13G2 nx=1
xq39 c b e vss npn13G2 nx=1
xq40 c b e vss npn13G2 nx=1
xq41 c b e vss npn13G2 nx=1
xq42 c b e vss npn13G2 nx=1
xq43 c b e vss npn13G2 nx=1
xq44 c b e vss npn13G2 nx=1
xq45 c b e vss npn13G2 nx=1
xq46 c b e vss npn13G2 nx=1
xq47 c b e vss npn13G2 nx=1
xq48 c b e vss npn13G2 nx=1
xq49 c b e vss npn13G2 nx=1
xq50 c b e vss npn13G2 nx=1
xq51 c b e vss npn13G2 nx=1
xq52 c b e vss npn13G2 nx=1
xq53 c b e vss npn13G2 nx=1
xq54 c b e vss npn13G2 nx=1
xq55 c b e vss npn13G2 nx=1
xq56 c b e vss npn13G2 nx=1
xq57 c b e vss npn13G2 nx=1
xq58 c b e vss npn13G2 nx=1
xq59 c b e vss npn13G2 nx=1
xq60 c b e vss npn13G2 nx=1
xq61 c b e vss npn13G2 nx=1
xq62 c b e vss npn13G2 nx=1
xq63 c b e vss npn13G2 nx=1
.ends pa_array
