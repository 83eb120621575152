.subckt coil a b l=100p
* LOSS
* Series loss sets Q at the low end and shunt loss at the high end. Each gives Q = 30
* at 27 GHz (omega L / 30 and 30 omega L), so Q peaks there at 15 and falls either side.
* Both resistors belong to the model and stand for no drawn resistor.
l1 a mid {l}
r1 mid b {l*5.6549e9}
r2 a b {l*5.0894e12}
.ends coil
