* DCO tank for the fit decks, loaded as in the pll
* The codes drive the DCO directly, as the logic's outputs do in the pll.
.subckt fit_tank dco_p dco_n c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 vdd

* bias the tank and both buffers as in the pll
Xbias ib_dco ib_buf1 ib_buf0 ib_psc ib_div2 vdd 0 bias
Xcoil dco_p dco_n vdd coil
Xdco dco_p dco_n c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 ib_dco vdd 0 dco
Xbuf1 dco_p dco_n buf1_p buf1_n ib_buf1 vdd 0 dco_buffer
Xbuf0 dco_p dco_n buf0_p buf0_n ib_buf0 vdd 0 dco_buffer

* load buffer 1 with the prescaler, held in reset, and its converter
* The divider's state moved the tank by 2 kHz in a trial run, and its
* counter lies behind the converter, so the counter is left out.
Xpsc buf1_p buf1_n mc rst psc_p psc_n ib_psc vdd 0 prescaler
Xconv psc_p psc_n psc_out vdd 0 cml2cmos
XRn rst 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRp rst 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMn mc vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMp mc vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* load buffer 0 with div2
* div2's own loads, the fabric buffer and the watchdog clock, moved the tank
* by 2 kHz and 1 kHz in trial runs and cost half the run time, so they are
* left out.
Xdiv2 buf0_p buf0_n half_p half_n ib_div2 vdd vdd 0 div2

* add the wire loads of the pll and the divider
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
XCw14 rst 0 cparasitic C=8f
XCw15 psc_p 0 cparasitic C=2f
XCw16 psc_n 0 cparasitic C=2f
XCw17 psc_out 0 cparasitic C=3f
XCw18 mc 0 cparasitic C=4f
.ends fit_tank
