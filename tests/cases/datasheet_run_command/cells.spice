* The cells of bench model
* comparator
.subckt comparator vdd vss inp inn clk q
.ends
* pa_array, extracted by Magic
.subckt pa_array c b e vss
X0 c b e vss npn13g2 nx=1
.ends
