* coil: the lumped model of the off-core coil, outside the IP (specification, part 1).
* 20 nH differential; its loss as a parallel 754 Ohm, Q = 754 / (2 pi 400 MHz 20 nH) = 15.
* An ideal L and R: the kit has no inductor model, and the coil is not part of the macro.
.subckt coil p n
lc p n 20n
rc p n 754
.ends coil
