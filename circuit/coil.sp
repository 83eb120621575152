.subckt coil a b l=100p q=15
* WINDING
* The main inductance is trimmed so that the whole model reads l at 27 GHz.
* The DC loss of the winding takes Q below q under about 2 GHz.
l1 a n1 {l*(1 - 1.9874/q)}
rdc n1 n2 {l*1.2566e10/q}

* SKIN EFFECT
* Five R-L sections with corners at 4, 12, 36, 108 and 324 GHz make the series
* loss rise with frequency, so Q stays within 10% of q from 4 to 90 GHz. All of
* the loss scales with 1/q. These resistors belong to the model and stand for
* no drawn resistor.
rskin1 n2 n3 {l*1.8096e10/q}
lskin1 n2 n3 {l*0.72/q}
rskin2 n3 n4 {l*5.4287e10/q}
lskin2 n3 n4 {l*0.72/q}
rskin3 n4 n5 {l*1.6286e11/q}
lskin3 n4 n5 {l*0.72/q}
rskin4 n5 n6 {l*4.8858e11/q}
lskin4 n5 n6 {l*0.72/q}
rskin5 n6 b {l*1.4657e12/q}
lskin5 n6 b {l*0.72/q}
.ends coil
