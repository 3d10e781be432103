TDC dither cell, delay of each code against the TDC step

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/dither.spice
.include ../build/netlist/tdc.spice

.param vdd=1.2
.option method=trap klu
.csparam vsup={vdd}

* supplies, the drivers apart from the blocks
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* REF as the loop deck drives it, a kit inverter pair into 15 fF of wire
.subckt ref_drive source ref vdrv
XP1 mid source vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XN1 mid source 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XP2 ref mid vdrv vdrv sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XN2 ref mid 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XCw ref 0 cparasitic C=15f
.ends

* the TDC's REF input and 3 fF of wire, the load of a cell in the pll
.subckt tdc_input in vdd
XCw in 0 cparasitic C=3f
XPi inb in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNi inb in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCi inb 0 cparasitic C=1f
XPn inn inb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNn inn inb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

* one cell at each code, each on its own REF driver
Vcells cells 0 pwl(0 0 0.2n 0 0.25n {vdd})
Vhigh high 0 {vdd}
Xr0 cells ref0 vdrv ref_drive
Xr1 cells ref1 vdrv ref_drive
Xr2 cells ref2 vdrv ref_drive
Xr3 cells ref3 vdrv ref_drive
Xr4 cells ref4 vdrv ref_drive
Xr5 cells ref5 vdrv ref_drive
Xr6 cells ref6 vdrv ref_drive
Xr7 cells ref7 vdrv ref_drive
Xd0 ref0 0 0 0 out0 vdd 0 dither
Xd1 ref1 0 0 high out1 vdd 0 dither
Xd2 ref2 0 high 0 out2 vdd 0 dither
Xd3 ref3 0 high high out3 vdd 0 dither
Xd4 ref4 high 0 0 out4 vdd 0 dither
Xd5 ref5 high 0 high out5 vdd 0 dither
Xd6 ref6 high high 0 out6 vdd 0 dither
Xd7 ref7 high high high out7 vdd 0 dither
Xl0 out0 vdd tdc_input
Xl1 out1 vdd tdc_input
Xl2 out2 vdd tdc_input
Xl3 out3 vdd tdc_input
Xl4 out4 vdd tdc_input
Xl5 out5 vdd tdc_input
Xl6 out6 vdd tdc_input
Xl7 out7 vdd tdc_input

* TDC for its step, with REF and DIV level at its pins from 2 ns
* Every arbiter is then set, as in the tdc bench's second cycle, and none is
* near its balance at any corner, since DIV leads REF's fast line by more
* than the range at every stage. The cells' edges are over by then.
Vtdc tdcs 0 pwl(0 0 2n 0 2.05n {vdd})
Xrt tdcs ref vdrv ref_drive
XPd1 divm tdcs vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNd1 divm tdcs 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPd2 div divm vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XNd2 div divm 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCdiv div 0 cparasitic C=5f
Xtdc ref div t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 refr vdd 0 tdc
XCrefr refr 0 cparasitic C=10f

.control
set num_threads=1
let vh = vsup/2
let failures = 0

* time the TDC's lines at a 2 ps step
* The last fast tap fires about 6 ns after REF at ss.
save v(ref) v(div)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  save v(xtdc.x{$k}.sm) v(xtdc.fq$k)
end
tran 2p 9.5n 0 2p
let tdc_steps = length(time)

* take the step from the margins of the first and last stage
* A stage's margin is the time by which DIV's slow edge leads REF's fast
* edge there, and it falls by one step per stage.
let margins = vector(40)
let index = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let fast = -1
  let slow = -1
  meas tran fast when v(xtdc.fq$k)=vh rise=1
  meas tran slow when v(xtdc.x{$k}.sm)=vh fall=1
  if (fast > 0) & (slow > 0)
    let margins[index] = fast - slow
  else
    let failures = failures + 1
    echo "dither: TDC stage $k has no fast or slow edge"
  end
  let index = index + 1
end
let step = (margins[0] - margins[39])/39
if step < 2e-12
  let failures = failures + 1
  echo "dither: the TDC step reads under 2 ps"
  let step = 1
end
let tdc_step_ps = step*1e12
echo "dither: TDC step $&tdc_step_ps ps, all 40 arbiters set"

* keep the step and the count across the next run, which replaces every vector
set step_kept = $&step
set failures_kept = $&failures
set tdc_steps_kept = $&tdc_steps
destroy all

* time the cells' edges at a 0.25 ps step, with the TDC at rest
* A code step is about 1.5 ps, so the step is a sixth of it and the
* crossings are interpolated well below that.
save v(ref0) v(ref1) v(ref2) v(ref3) v(ref4) v(ref5) v(ref6) v(ref7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 0.25p 0.8n 0 0.25p
let step = $step_kept
let tdc_step_ps = step*1e12
let failures = $failures_kept
let time_steps = length(time) + $tdc_steps_kept
let delays = vector(8)
let index = 0
foreach k 0 1 2 3 4 5 6 7
  let tin = -1
  let tout = -1
  meas tran tin when v(ref$k)=vh rise=1
  meas tran tout when v(out$k)=vh rise=1 td=$&tin
  if (tin > 0) & (tout > tin)
    let delays[index] = tout - tin
    let delay_ps = delays[index]*1e12
    echo "dither: code $k delay $&delay_ps ps"
  else
    let failures = failures + 1
    echo "dither: code $k has no REF or output edge"
  end
  let index = index + 1
end

* span and uniformity in TDC steps
* The span is eight mean code steps, the width over which the codes spread
* REF, so that one TDC step is the plan's uniform dither.
let code_step = (delays[7] - delays[0])/7
if code_step <= 0
  let failures = failures + 1
  echo "dither: code 7 is no later than code 0"
  let code_step = 1
end
let dither_span = 8*code_step/step
let widths = vector(7)
let index = 0
while index < 7
  let widths[index] = (delays[index + 1] - delays[index])/code_step
  let index = index + 1
end
let code_step_min = vecmin(widths)
let code_step_max = vecmax(widths)
let mean_delay_ps = mean(delays)*1e12
let code4_offset_ps = (delays[4] - mean(delays))*1e12
let delay_0_ps = delays[0]*1e12
let delay_1_ps = delays[1]*1e12
let delay_2_ps = delays[2]*1e12
let delay_3_ps = delays[3]*1e12
let delay_4_ps = delays[4]*1e12
let delay_5_ps = delays[5]*1e12
let delay_6_ps = delays[6]*1e12
let delay_7_ps = delays[7]*1e12

* print a failing figure when any check failed
if failures > 0
  let dither_span = 99
  print failures
  print dither_span
else
  print delay_0_ps delay_1_ps delay_2_ps delay_3_ps delay_4_ps delay_5_ps delay_6_ps delay_7_ps
  print mean_delay_ps code4_offset_ps tdc_step_ps dither_span code_step_min code_step_max time_steps
end

* log the CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
