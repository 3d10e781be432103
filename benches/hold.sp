* Phase reset hold through a reference dropout
.param supply={vdd}
.option method=trap

Vdd vdd 0 {vdd}
Vss vss 0 0

* Hold the reference low for 4 us, then give one rising edge
Vref refs 0 pwl(0 {vdd} 4.1u {vdd} 4.10005u 0)
XRn ref refs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRp ref refs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XCref ref vss cparasitic C=5f

* Arm with a 3 ns pulse
Varm arms 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 23n 0 23.05n {vdd})
XAn arm arms vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XAp arm arms vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XCarm arm vss cparasitic C=5f

Xdut ref arm rst vdd vss phase_reset
XCrst rst vss cparasitic C=10f

* Load rst with the idle prescaler and counter
Ib vdd ib 100u
XMb ib ib vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
Vck ck 0 {vdd-0.1}
Xpsc ck ck mcl rst outp outn ib vdd vss prescaler
Xcnt clkl vss rst mcl div vdd vss counter
XLn clkl vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XLp clkl vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

.tran 1n 4.2u 0 2n

* Measure the held level and the release
.meas tran rst_armed find v(rst) at=30n
.meas tran rst_low min v(rst) from=30n to=4.09u
.meas tran rst_min_pct param='100*rst_low/supply'
.meas tran release_s trig v(ref) val='supply/2' td=4u rise=1 targ v(rst) val='supply/2' td=4u fall=1
.meas tran release_ps param='release_s*1e12'
.meas tran rst_end find v(rst) at=4.19u
.meas tran released param='(rst_armed > 0.9*supply) && (rst_end < 0.1*supply) ? 1 : 0'
.end
