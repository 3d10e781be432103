Arbiter of the TDC stage near its balance
.option method=trap
.csparam vsup={vdd}
.param delay=0 early=0 late=0
* sweep 0 leaves the sweep out, so that a run measures the step alone (mismatch samples of the step)
.param sweep=1
.csparam sweep={sweep}
.param period=2.4n high=1.6n edge=40p start=0.5n
.csparam period={period}
.csparam start={start}

* supplies, the drivers apart from the chain
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* REF every period, DIV late, then delay after REF, then early, then delay again
* The late and early cycles set the stage under test to 0 and to 1, so that the
* cycle after each of them moves its output whichever way the arbiter decides.
Vref refs 0 pulse(0 {vdd} {start} {edge} {edge} {high-edge} {period})
Vdiv divs 0 pwl(0 0
+ {start+late} 0 {start+late+edge} {vdd} {start+late+high} {vdd} {start+late+high+edge} 0
+ {start+period+delay} 0 {start+period+delay+edge} {vdd} {start+period+delay+high} {vdd} {start+period+delay+high+edge} 0
+ {start+2*period+early} 0 {start+2*period+early+edge} {vdd} {start+2*period+early+high} {vdd} {start+2*period+early+high+edge} 0
+ {start+3*period+delay} 0 {start+3*period+delay+edge} {vdd} {start+3*period+delay+high} {vdd} {start+3*period+delay+high+edge} 0)

* REF and DIV into the chain through inverter pairs, as the TDC's input buffers
XPr1 refb refs vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNr1 refb refs 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPr2 f0 refb vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNr2 f0 refb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPd1 divb divs vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNd1 divb divs 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPd2 s0 divb vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNd2 s0 divb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* four stages: two ahead of the stage under test (x2) and one after it
x0 s0 f0 s1 f1 t0 vdd 0 tdc_stage
x1 s1 f1 s2 f2 t1 vdd 0 tdc_stage
x2 s2 f2 s3 f3 t2 vdd 0 tdc_stage
x3 s3 f3 s4 f4 t3 vdd 0 tdc_stage

* load the last fast tap with a next stage's input and each tap with a retime input
XPe fe f4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNe fe f4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL0 0 t0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL1 0 t1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL2 0 t2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL3 0 t3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
set num_threads=1
let vh = vsup/2
let settled = start + 4*period - 0.1n
let tstop = start + 4*period

* vectors made before the first run, which every later plot can still see
* A vector made after a transient lives in that run's plot and is lost with the next one.
let far = 200e-12
let bisect = 15
let balance = vector(2)
let low = 0
let high = 0
let middle = 0
let test = 0
let found = 0
let missing = 0
let index = 0
let count = 41
let offset = 0
let when = 0
let stage = 0
let decision = 0
let balance1 = 0
let balance2 = 0
let stage_step_ps = 0
let balance_ps = 0
let unbalanced = 0

* balance of stages 1 and 2
* The delay of DIV after REF is bisected between 150 ps early and 250 ps late, with
* the test cycle after the early preset. A tap is set while DIV comes early enough.
let stage = 1
while stage < 3
  let low = -150e-12
  let high = 250e-12
  let index = 0
  while index < bisect
    let middle = (low + high)/2
    let test = middle - far
    alterparam delay = $&middle
    alterparam early = $&test
    let test = middle + far
    alterparam late = $&test
    reset
    save v(t1) v(t2)
    tran 10p $&tstop
    let decision = -10
    if stage = 1
      meas tran decision find v(t1) at=$&settled
    else
      meas tran decision find v(t2) at=$&settled
    end
    if decision < -5
      let missing = missing + 1
    end
    if decision > vh
      let low = middle
    else
      let high = middle
    end
    let index = index + 1
  end
  let balance[stage - 1] = (low + high)/2
  * A search that ends within 1 ps of either bound found no balance: the stage
  * never changed its decision over the bracket.
  if (balance[stage - 1] < -149e-12) | (balance[stage - 1] > 249e-12)
    let unbalanced = unbalanced + 1
    echo "arbiter: stage $&stage has no balance between 150 ps early and 250 ps late"
  end
  let stage = stage + 1
end
let stage_step_ps = (balance[0] - balance[1])*1e12
let balance_ps = balance[1]*1e12
let balance1 = balance[0]
let balance2 = balance[1]
echo "arbiter: stage 1 balances with DIV $&balance1 s after REF, stage 2 with DIV $&balance2 s after REF"

* sweep stage 2 over +-2 ps in 0.1 ps steps around its balance
* Each run writes the fast input, the first slow tap and the output of stage 2 for the
* post-processing, which takes the resolve time and the late changes.
if unbalanced > 0
  echo "arbiter: no sweep, a stage has no balance"
end
if (sweep > 0.5) & (unbalanced < 0.5)
  let index = 0
  while index < count
    let offset = (index - 20)*0.1e-12
    let middle = balance[1] + offset
    let test = middle - far
    alterparam delay = $&middle
    alterparam early = $&test
    let test = middle + far
    alterparam late = $&test
    reset
    save v(vdd) v(f0) v(f2) v(x2.sm) v(t2)
    tran 10p $&tstop
    set file = "arbiter_{$&index}.txt"
    set wr_singlescale
    set wr_vecnames
    wrdata $file v(vdd) v(f0) v(f2) v(x2.sm) v(t2)
    let index = index + 1
  end
  echo "arbiter: $&count runs written, first offset -2 ps, step 0.1 ps"
end
if (sweep < 0.5) & (unbalanced < 0.5)
  shell touch arbiter_step_only.txt
  echo "arbiter: no sweep in this run, the step alone"
end

if (missing > 0) | (unbalanced > 0)
  echo "arbiter: $&missing decisions were not read or a stage has no balance, no figures"
else
  print stage_step_ps balance_ps
end

* log the CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
