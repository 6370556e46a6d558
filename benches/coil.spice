* ----------------------------------------------------------------------------
* coil.spice: lumped model of the off-core coil
* ----------------------------------------------------------------------------
* 20 nH differential; loss as a parallel 754 Ohm: Q = 754 / (2 pi 400 MHz 20 nH) = 15
* ideal L and R: the kit has no inductor model, and the coil is outside the macro
.subckt coil p n
lc p n 20n
rc p n 754
.ends coil
