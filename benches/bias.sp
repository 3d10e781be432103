Bias bench

* ramp the supply, then step it by 30 mV
vdd vdd 0 pwl(0 0 1u {vdd} 3u {vdd} 3.02u {vdd+0.03})
vbias vdd vddb 0
vtail tail 0 0.35

xdut ib_dco ib_buf1 ib_buf0 ib_psc ib_div2 vddb 0 bias

* load the outputs with the block tails
xldco tail ib_dco 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=55
xlbuf1 tail ib_buf1 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=15
xlbuf0 tail ib_buf0 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=15
xlpsc tail ib_psc 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=20
xldiv2 tail ib_div2 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=10

* sense one unit on ib_dco
xrdco vdd odco 0 rppd w=1u l=11.34u m=1 b=0
vidco odco udco 0
xudco udco ib_dco 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1

* read the swing of a switched one-unit CML half-circuit on each loop output
xrbuf1 vdd obuf1 0 rppd w=1u l=11.34u m=1 b=0
xsbuf1 obuf1 vdd sbuf1 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xubuf1 sbuf1 ib_buf1 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
xrbuf0 vdd obuf0 0 rppd w=1u l=11.34u m=1 b=0
xsbuf0 obuf0 vdd sbuf0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xubuf0 sbuf0 ib_buf0 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
xrpsc vdd opsc 0 rppd w=1u l=11.34u m=1 b=0
xspsc opsc vdd spsc 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xupsc spsc ib_psc 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
xrdiv2 vdd odiv2 0 rppd w=1u l=11.34u m=1 b=0
xsdiv2 odiv2 vdd sdiv2 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xudiv2 sdiv2 ib_div2 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1

.option method=trap
.control
set num_threads=1
tran 0.1n 4u 0 0.5n

* take settled values before the step
meas tran i_dco find i(vidco) at=2.9u
meas tran vdco find v(ib_dco) at=2.9u
meas tran vdd_set find v(vdd) at=2.9u
meas tran ibias avg i(vbias) from=2.5u to=2.9u
let sw_psc = (v(vdd)-v(opsc))*1e3
let sw_buf1 = (v(vdd)-v(obuf1))*1e3
let sw_buf0 = (v(vdd)-v(obuf0))*1e3
let sw_div2 = (v(vdd)-v(odiv2))*1e3
meas tran swing_psc_mv find sw_psc at=2.9u
meas tran swing_buf1_mv find sw_buf1 at=2.9u
meas tran swing_buf0_mv find sw_buf0 at=2.9u
meas tran swing_div2_mv find sw_div2 at=2.9u
meas tran ib_dco_v find v(ib_dco) at=2.9u
meas tran ib_buf1_v find v(ib_buf1) at=2.9u
meas tran ib_buf0_v find v(ib_buf0) at=2.9u
meas tran ib_psc_v find v(ib_psc) at=2.9u
meas tran ib_div2_v find v(ib_div2) at=2.9u

* find the last sample outside 5% of the settled ib_dco
let outside = abs(v(ib_dco)/vdco-1) gt 0.05
let early = time lt 2.9u
let startup_ns = vecmax(time*outside*early)*1e9
let swing_outside = abs(sw_psc/swing_psc_mv-1) gt 0.05
let swing_startup_ns = vecmax(time*swing_outside*early)*1e9

* measure overshoot of the shared gate node after the supply step
meas tran nb_before find v(xdut.nb) at=2.99u
meas tran nb_after find v(xdut.nb) at=3.9u
meas tran nb_max max v(xdut.nb) from=3.0u to=3.9u
meas tran nb_min min v(xdut.nb) from=3.0u to=3.9u
let rising = nb_after gt nb_before
let step_overshoot_pct = 100*(rising*(nb_max-nb_after)+(1-rising)*(nb_after-nb_min))/abs(nb_after-nb_before)

let i_dco_ua = i_dco*1e6
let power_mw = ibias*vdd_set*1e3
echo "i_dco_ua = $&i_dco_ua"
echo "swing_mv = $&swing_psc_mv"
echo "startup_ns = $&startup_ns"
echo "power_mw = $&power_mw"
echo "swing_startup_ns = $&swing_startup_ns"
echo "step_overshoot_pct = $&step_overshoot_pct"

* log the CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
