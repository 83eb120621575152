* The cells of bench pae
* pa_array, extracted by Magic
.subckt pa_array c b e vss
X0 c b e vss npn13g2 nx=1
.ends
* pa_input
.subckt pa_input rfin base vss
.ends
