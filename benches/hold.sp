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
Xcnt clkl vss rst mcl div ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 vdd vss counter
XLn clkl vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XLp clkl vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* Load each ring tap with 10 fF of wire and a logic input
XLoad_ring7_n ring7b ring7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring7_p ring7b ring7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring7 ring7 vss cparasitic C=10f
XLoad_ring6_n ring6b ring6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring6_p ring6b ring6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring6 ring6 vss cparasitic C=10f
XLoad_ring5_n ring5b ring5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring5_p ring5b ring5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring5 ring5 vss cparasitic C=10f
XLoad_ring4_n ring4b ring4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring4_p ring4b ring4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring4 ring4 vss cparasitic C=10f
XLoad_ring3_n ring3b ring3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring3_p ring3b ring3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring3 ring3 vss cparasitic C=10f
XLoad_ring2_n ring2b ring2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring2_p ring2b ring2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring2 ring2 vss cparasitic C=10f
XLoad_ring1_n ring1b ring1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring1_p ring1b ring1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring1 ring1 vss cparasitic C=10f
XLoad_ring0_n ring0b ring0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring0_p ring0b ring0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring0 ring0 vss cparasitic C=10f

.tran 1n 4.2u 0 2n

* Measure the held level and the release
.meas tran rst_armed find v(rst) at=30n
.meas tran rst_low min v(rst) from=30n to=4.09u
.meas tran rst_min_pct param='100*rst_low/supply'
.meas tran release_s trig v(ref) val='supply/2' td=4u rise=1 targ v(rst) val='supply/2' td=4u fall=1
.meas tran release_ps param='release_s*1e12'
.meas tran rst_end find v(rst) at=4.19u
.meas tran released param='(rst_armed > 0.9*supply) && (rst_end < 0.1*supply) ? 1 : 0'

* log the CPU time of the run
* Run and quit inside .control, since batch mode would otherwise run the analysis again after it.
.control
run
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
