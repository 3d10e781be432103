* Centre-tapped tank coil
* Ideal L, R and C stand in for the coil, because the kit has no inductor model.
.subckt coil p n ct
L1 p 1 0.5n
R1 1 ct 1.194
L2 n 2 0.5n
R2 2 ct 1.194
C1 p 0 40f
C2 n 0 40f
.ends coil
