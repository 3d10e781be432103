Release fit, restarts of the divider from the transistor DCO
* Set coarse and fine to the codes at the target. The REF edge at 5 ns, when
* the kicked tank has reached its amplitude, releases the divider for two DIV
* periods, and six short restarts follow at REF edges spaced by 12 1/6 DCO
* periods at 3.875 GHz, so each meets the DCO a sixth of a period further on.
* fit_corner.spice includes the corner header and fit_blocks.spice the block
* netlists.
.include fit_corner.spice
.include fit_blocks.spice
.param coarse=11
.param fine=128
.param spacing={(12 + 1/6)/(31*125e6)}
.csparam tstop={24n+5*spacing+1.5n}
.option method=trap

* power the drivers apart from the blocks
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* hold the codes
Vc4 c4 0 {vdd*(floor(coarse/16) - 2*floor(coarse/32))}
Vc3 c3 0 {vdd*(floor(coarse/8) - 2*floor(coarse/16))}
Vc2 c2 0 {vdd*(floor(coarse/4) - 2*floor(coarse/8))}
Vc1 c1 0 {vdd*(floor(coarse/2) - 2*floor(coarse/4))}
Vc0 c0 0 {vdd*(floor(coarse/1) - 2*floor(coarse/2))}
Vf7 f7 0 {vdd*(floor(fine/128) - 2*floor(fine/256))}
Vf6 f6 0 {vdd*(floor(fine/64) - 2*floor(fine/128))}
Vf5 f5 0 {vdd*(floor(fine/32) - 2*floor(fine/64))}
Vf4 f4 0 {vdd*(floor(fine/16) - 2*floor(fine/32))}
Vf3 f3 0 {vdd*(floor(fine/8) - 2*floor(fine/16))}
Vf2 f2 0 {vdd*(floor(fine/4) - 2*floor(fine/8))}
Vf1 f1 0 {vdd*(floor(fine/2) - 2*floor(fine/4))}
Vf0 f0 0 {vdd*(floor(fine/1) - 2*floor(fine/2))}

* bias the tank and both buffers as in the pll
Xbias ib_dco ib_buf1 ib_buf0 ib_psc ib_div2 vdd 0 bias
Xcoil dco_p dco_n vdd coil
Xdco dco_p dco_n c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 ib_dco vdd 0 dco
Xbuf1 dco_p dco_n buf1_p buf1_n ib_buf1 vdd 0 dco_buffer
Xbuf0 dco_p dco_n buf0_p buf0_n ib_buf0 vdd 0 dco_buffer
Xdiv2 buf0_p buf0_n half_p half_n ib_div2 vdd vdd 0 div2

* build the divider with its restart flop, N = 31
Xdivider buf1_p buf1_n s ref arm div ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 ib_psc vdd 0 divider
XSn s 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSp s 0 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* load DIV with the dither cell that passes it to the TDC, at code 4 as in the pll
Vhigh high 0 {vdd}
Xddiv div high 0 0 div_tdc vdd 0 dither
XCdiv_tdc div_tdc 0 cparasitic C=3f

* REF through the loop deck's inverter pair, rising at 1, 5, 13 and 21 ns and for each short restart
Vref refs 0 pwl(0 0
+ {1n} 0 {1n+50p} {vdd} {1n+1n} {vdd} {1n+1.05n} 0
+ {5n} 0 {5n+50p} {vdd} {5n+1n} {vdd} {5n+1.05n} 0
+ {13n} 0 {13n+50p} {vdd} {13n+1n} {vdd} {13n+1.05n} 0
+ {21n} 0 {21n+50p} {vdd} {21n+1n} {vdd} {21n+1.05n} 0
+ {24n+0*spacing} 0 {24n+0*spacing+50p} {vdd} {24n+0*spacing+1n} {vdd} {24n+0*spacing+1.05n} 0
+ {24n+1*spacing} 0 {24n+1*spacing+50p} {vdd} {24n+1*spacing+1n} {vdd} {24n+1*spacing+1.05n} 0
+ {24n+2*spacing} 0 {24n+2*spacing+50p} {vdd} {24n+2*spacing+1n} {vdd} {24n+2*spacing+1.05n} 0
+ {24n+3*spacing} 0 {24n+3*spacing+50p} {vdd} {24n+3*spacing+1n} {vdd} {24n+3*spacing+1.05n} 0
+ {24n+4*spacing} 0 {24n+4*spacing+50p} {vdd} {24n+4*spacing+1n} {vdd} {24n+4*spacing+1.05n} 0
+ {24n+5*spacing} 0 {24n+5*spacing+50p} {vdd} {24n+5*spacing+1n} {vdd} {24n+5*spacing+1.05n} 0)
XPr1 refm refs vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XNr1 refm refs 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XPr2 ref refm vdrv vdrv sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XNr2 ref refm 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1

* arm through a kit inverter, falling at 3 ns and before each short restart
Varm arms 0 pwl(0 0 3n 0 3.05n {vdd}
+ {24n+0*spacing-1.6n} {vdd} {24n+0*spacing-1.55n} 0 {24n+0*spacing-0.8n} 0 {24n+0*spacing-0.75n} {vdd}
+ {24n+1*spacing-1.6n} {vdd} {24n+1*spacing-1.55n} 0 {24n+1*spacing-0.8n} 0 {24n+1*spacing-0.75n} {vdd}
+ {24n+2*spacing-1.6n} {vdd} {24n+2*spacing-1.55n} 0 {24n+2*spacing-0.8n} 0 {24n+2*spacing-0.75n} {vdd}
+ {24n+3*spacing-1.6n} {vdd} {24n+3*spacing-1.55n} 0 {24n+3*spacing-0.8n} 0 {24n+3*spacing-0.75n} {vdd}
+ {24n+4*spacing-1.6n} {vdd} {24n+4*spacing-1.55n} 0 {24n+4*spacing-0.8n} 0 {24n+4*spacing-0.75n} {vdd}
+ {24n+5*spacing-1.6n} {vdd} {24n+5*spacing-1.55n} 0 {24n+5*spacing-0.8n} 0 {24n+5*spacing-0.75n} {vdd})
XAn arm arms 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XAp arm arms vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* add the pll's wire loads
XCw1 ib_dco 0 cparasitic C=10f
XCw2 ib_buf1 0 cparasitic C=10f
XCw3 ib_buf0 0 cparasitic C=10f
XCw4 ib_psc 0 cparasitic C=10f
XCw5 ib_div2 0 cparasitic C=10f
XCw6 dco_p 0 cparasitic C=5f
XCw7 dco_n 0 cparasitic C=5f
XCw8 buf1_p 0 cparasitic C=5f
XCw9 buf1_n 0 cparasitic C=5f
XCw10 buf0_p 0 cparasitic C=5f
XCw11 buf0_n 0 cparasitic C=5f
XCw12 half_p 0 cparasitic C=5f
XCw13 half_n 0 cparasitic C=5f
XCw14 div 0 cparasitic C=5f
XCw15 ref 0 cparasitic C=15f
XCr7 ring7 0 cparasitic C=10f
XCr6 ring6 0 cparasitic C=10f
XCr5 ring5 0 cparasitic C=10f
XCr4 ring4 0 cparasitic C=10f
XCr3 ring3 0 cparasitic C=10f
XCr2 ring2 0 cparasitic C=10f
XCr1 ring1 0 cparasitic C=10f
XCr0 ring0 0 cparasitic C=10f

* start the tank with a 40 fC kick
Ikick dco_p dco_n pulse(0 1m 20p 10p 10p 30p 1)

.control
set num_threads=1
save v(dco_p) v(dco_n) v(ref) v(arm) v(div) v(xdivider.rst) v(xdivider.psc_p) v(xdivider.psc_n)
tran 5p $&tstop 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata fit_release_wave.txt v(dco_p) v(dco_n) v(ref) v(arm) v(div) v(xdivider.rst) v(xdivider.psc_p) v(xdivider.psc_n)
* count the time steps
let steps = length(time)
print steps
echo "fit_release: done"
quit
.endc
.end
