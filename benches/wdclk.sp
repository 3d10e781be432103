Watchdog clock from the DCO buffer and div2
.option method=trap
.csparam vsup={vdd}
.param fdco=4.3g tstart=0.5n
.csparam tdco={1/fdco}
.csparam tbegin={tstart}

* The tank swing steps from 0.6 to 0.9 V differential after 96 DCO periods, whole periods
* after the start, so the phase runs on unbroken.
.param tstep={tstart + 96/fdco}
.csparam tlouder={tstep}

* supply the watchdog clock on its own source
Vdd vdd 0 {vdd}
Vwd vwd 0 {vdd}
Xbias ib_dco ib_buf1 ib_buf0 ib_psc ib_div2 vdd 0 bias

* drive the tank swing around vdd - 0.1 V through 100 ohm per side
Vtp1 tp1 0 sin({vdd-0.1} 0.3 {fdco} {tstart} 0 0)
Vtp2 tp tp1 sin(0 0.15 {fdco} {tstep} 0 0)
Vtn1 tn1 0 sin({vdd-0.1} -0.3 {fdco} {tstart} 0 0)
Vtn2 tn tn1 sin(0 -0.15 {fdco} {tstep} 0 0)
XRtp tp inp 0 rppd w=4u l=1.54u m=1 b=0
XRtn tn inn 0 rppd w=4u l=1.54u m=1 b=0

* build the fabric path as in the pll, vcml at vdd
Xbuf inp inn bp bn ib_buf0 vdd 0 dco_buffer
Xdiv bp bn half_p half_n ib_div2 vdd vdd 0 div2
Xfab half_p half_n clk_fabric vdd 0 fabric_buffer
XCfab clk_fabric 0 cap_cmim w=25.82u l=25.82u m=1
XCwp half_p 0 cparasitic C=5f
XCwn half_n 0 cparasitic C=5f

* load the block with 10 fF of wire and a logic input
Xwd half_p half_n wdclk vwd 0 wdclk
XCwd wdclk 0 cparasitic C=10f
XLn wdclkb wdclk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLp wdclkb wdclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* start div2 off its balanced point, which the symmetric deck would otherwise hold
.ic v(half_p)={vdd} v(half_n)={vdd-0.3}

.control
set num_threads=1
let vh = vsup/2
let per = 32*tdco
let tstop = tlouder + 3.2*per
tran 4p $&tstop 0 4p
echo "wdclk: transient done"

* find every wdclk rising edge after the first DCO swing
let vo = v(wdclk)
let npts = length(vo)
let hi = vo gt vh
let up = (hi[1,npts-1] - hi[0,npts-2]) gt 0.5
let tv = time
let late = tv[1,npts-1] gt tbegin
let x = up*late
let edges = floor(mean(x)*length(x) + 0.5)
echo "wdclk: $&edges rising edges"

* check each period against 16 div2 periods, both amplitudes
let ratio_ok = edges ge 5
let periods = 0
let t_first = -1
meas tran t_first when v(wdclk)=$&vh rise=1 td=$&tbegin
if t_first < 0
  let ratio_ok = 0
end
let worst = 0
let tprev = t_first
let last = edges
if last > 12
  let last = 12
end
let k = 1
while k < last
  let k = k + 1
  let tk = -1
  meas tran tk when v(wdclk)=$&vh rise=$&k td=$&tbegin
  if tk < 0
    let ratio_ok = 0
  end
  let err = abs((tk - tprev)/per - 1)
  if err > worst
    let worst = err
  end
  let tprev = tk
  let periods = periods + 1
end
* A lost or extra div2 period moves a period by 1/16, four times this limit.
if worst > 1/64
  let ratio_ok = 0
end
let t_last = tprev
if t_last < tlouder + per
  let ratio_ok = 0
end

* measure duty and power over the 0.9 V part
let t_r = -1
let t_f = -1
let t_r2 = -1
meas tran t_r when v(wdclk)=$&vh rise=1 td=$&tlouder
meas tran t_f when v(wdclk)=$&vh fall=1 td=$&t_r
meas tran t_r2 when v(wdclk)=$&vh rise=1 td=$&t_f
if t_r < 0
  let ratio_ok = 0
end
if t_f < 0
  let ratio_ok = 0
end
if t_r2 < 0
  let ratio_ok = 0
end
let startup_ns = (t_first - tbegin)*1e9
echo "ratio_ok = $&ratio_ok"
echo "startup_ns = $&startup_ns"
if ratio_ok > 0.5
  let duty_pct = 100*(t_f - t_r)/(t_r2 - t_r)
  let iwd = 0
  meas tran iwd avg i(Vwd) from=$&t_r to=$&t_r2
  let power_uw = -iwd*vsup*1e6
  let worst_error_pct = worst*100
  let wdclk_mhz = 1e-6*periods/(t_last - t_first)
  echo "periods = $&periods"
  echo "worst_error_pct = $&worst_error_pct"
  echo "wdclk_mhz = $&wdclk_mhz"
  echo "duty_pct = $&duty_pct"
  echo "power_uw = $&power_uw"
end

* log the CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
