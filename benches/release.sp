* Divider restart from a reference edge
.param supply={vdd}
.param tdco={1/3.875g}
.param tref=6n
.option method=trap

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcnt vcnt 0 {vdd}
Xbias ib_dco ib_buf1 ib_buf0 ib_psc ib_div2 vdd vss bias

* Drive the buffer with 0.8 V of differential tank swing through 100 ohm
Vtp tp 0 sin({vdd-0.1} 0.4 3.875g 0 0 0)
Vtn tn 0 sin({vdd-0.1} -0.4 3.875g 0 0 0)
XRtp tp inp vss rppd w=4u l=1.54u m=1 b=0
XRtn tn inn vss rppd w=4u l=1.54u m=1 b=0

* Build the divider
Xbuf inp inn bp bn ib_buf0 vdd vss dco_buffer
Xpsc bp bn mc rst pp pn ib_psc vdd vss prescaler
Xconv pp pn clk vdd vss cml2cmos
Xcnt clk s rst mc div ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 vcnt vss counter
Xpr ref arm rst vdd vss phase_reset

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

* Load div with a stand-in for the TDC input
XLn divb div vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XLp divb div vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XCdiv div vss cparasitic C=10f

* Arm, then release on one reference edge
Varm arms 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 5n 0 5.05n {vdd})
XAn arm arms vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XAp arm arms vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Vref refs 0 pwl(0 {vdd} {tref} {vdd} {tref+50p} 0)
XRn ref refs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRp ref refs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XCref ref vss cparasitic C=5f

* Swallow (N = 31) for three periods, then stop (N = 30)
Vsel ss 0 pwl(0 0 31.5n 0 31.55n {vdd})
XSn s ss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSp s ss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

.tran 5p 47n 0 5p

* Measure the release path
* The first div must follow the 15th prescaler edge after release by less than
* 1.5 prescaler periods, or else the counter has lost an edge of the restart.
.meas tran t_ref when v(ref)='supply/2' rise=1 td=5.5n
.meas tran t_rst when v(rst)='supply/2' fall=1 td=5.5n
.meas tran t_psc1 when v(pp)=v(pn) rise=1 td=tref
.meas tran t_psc15 when v(pp)=v(pn) rise=15 td=tref
.meas tran t_clk15 when v(clk)='supply/2' rise=15 td=tref
.meas tran t_div1 when v(div)='supply/2' rise=1 td=tref
.meas tran t_div2 when v(div)='supply/2' rise=2 td=tref
.meas tran t_div3 when v(div)='supply/2' rise=3 td=tref
.meas tran t_div4 when v(div)='supply/2' rise=4 td=tref
.meas tran t_div5 when v(div)='supply/2' rise=5 td=tref
.meas tran reset_ps param='(t_rst-t_ref)*1e12'
.meas tran prescaler_ps param='(t_psc15-t_rst-31*tdco)*1e12'
.meas tran cml2cmos_ps param='(t_clk15-t_psc15)*1e12'
.meas tran counter_ps param='(t_div1-t_clk15)*1e12'
.meas tran release_delay_ps param='(t_div1-t_ref-31*tdco)*1e12'
.meas tran psc_to_div_ps param='(t_div1-t_psc15)*1e12'
.meas tran first_ok param='(t_div1 > t_psc15) && (t_div1-t_psc15 < 3*tdco) && (abs(t_psc15-t_psc1-29*tdco) < 0.25*tdco) ? 1 : 0'

* Count each feedback period in DCO periods
.meas tran n1 param='(t_div2-t_div1)/tdco'
.meas tran n2 param='(t_div3-t_div2)/tdco'
.meas tran n3 param='(t_div4-t_div3)/tdco'
.meas tran n4 param='(t_div5-t_div4)/tdco'
* The restart period counts as the first period at N = 31, so it takes first_ok
.meas tran count_ok param='first_ok && (abs(n1-31) < 0.25) && (abs(n2-31) < 0.25) && (abs(n3-30) < 0.25) && (abs(n4-30) < 0.25) ? 1 : 0'

* Measure the div pulse, the mc delay and the supply current
.meas tran t_dfall when v(div)='supply/2' fall=2 td=tref
.meas tran div_high_ns param='(t_dfall-t_div2)*1e9'
.meas tran div_low_ns param='(t_div3-t_dfall)*1e9'
.meas tran t_mc when v(mc)='supply/2' rise=2 td=tref
.meas tran t_pmc when v(pp)=v(pn) rise=23 td=tref
.meas tran mc_ps param='(t_mc-t_pmc)*1e12'
.meas tran i_all avg i(vdd) from=15n to=31n
.meas tran i_cnt avg i(vcnt) from=15n to=31n
.meas tran counter_mw param='-1e3*i_cnt*supply'
.meas tran divider_mw param='-1e3*(i_all+i_cnt)*supply'

* log the CPU time of the run
* Run and quit inside .control, since batch mode would otherwise run the analysis again after it.
.control
run
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
