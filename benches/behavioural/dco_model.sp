* DCO stand-in

* The tank is a quadrature integrator pair with a soft amplitude limit, so
* trap at the loop step warps its frequency the way it warps the LC tank.
.subckt dco_model outp outn coarse[4] coarse[3] coarse[2] coarse[1] coarse[0] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] ib vdd vss
+ inductance=1n cap_fixed=1.47p cap_coarse=19f cap_fine=0.145f amplitude=0.4

* Code to angular frequency in Grad/s
Bcoarse ncoarse vss V = 1*u(v(coarse[0])-v(vdd)/2) + 2*u(v(coarse[1])-v(vdd)/2) + 4*u(v(coarse[2])-v(vdd)/2) + 8*u(v(coarse[3])-v(vdd)/2) + 16*u(v(coarse[4])-v(vdd)/2)
Bfine nfine vss V = 1*u(v(fine[0])-v(vdd)/2) + 2*u(v(fine[1])-v(vdd)/2) + 4*u(v(fine[2])-v(vdd)/2) + 8*u(v(fine[3])-v(vdd)/2) + 16*u(v(fine[4])-v(vdd)/2) + 32*u(v(fine[5])-v(vdd)/2) + 64*u(v(fine[6])-v(vdd)/2) + 128*u(v(fine[7])-v(vdd)/2)
Bomega omega vss V = 1e-9/sqrt({inductance}*({cap_fixed} + v(ncoarse)*{cap_coarse} + v(nfine)*{cap_fine}))

* Quadrature integrators
Cx x vss 1p
Cy y vss 1p
Rx x vss 1e12
Ry y vss 1e12
Bx vss x I = 1e-3*(-v(omega)*v(y) + 0.05*v(omega)*(1 - v(x)*v(x) - v(y)*v(y))*v(x)) + 1e-1*(time < 10p)
By vss y I = 1e-3*(v(omega)*v(x) + 0.05*v(omega)*(1 - v(x)*v(x) - v(y)*v(y))*v(y))

* Outputs around the supply, like the tank
Boutp outp vss V = v(vdd) + {amplitude}*v(x)
Boutn outn vss V = v(vdd) - {amplitude}*v(x)
.ends
