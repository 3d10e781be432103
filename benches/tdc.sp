Vernier TDC and retime, transfer and capture
.option method=trap
.csparam vsup={vdd}
.param x1=0 x2=165p

* supplies, the drivers apart from the blocks
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* REF and DIV at 125 MHz through kit inverter pairs
* In the first cycle DIV leads by more than the range and sets every arbiter. In the second
* DIV leads by about the top threshold, so only the top arbiter is near its balance.
Vref refs 0 pulse(0 {vdd} 0.6n 40p 40p 3.96n 8n)
Vdiv divs 0 pwl(0 0 {0.6n+x1} 0 {0.64n+x1} {vdd} {4.6n+x1} {vdd} {4.64n+x1} 0
+ {8.6n+x2} 0 {8.64n+x2} {vdd} {12.6n+x2} {vdd} {12.64n+x2} 0)
XPr1 refd refs vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNr1 refd refs 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPr2 ref refd vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNr2 ref refd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPd1 divd divs vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNd1 divd divs 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPd2 div divd vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNd2 div divd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* TDC into its retime bank
Xtdc ref div t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vdd 0 tdc
Xret ref t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ ckr w39 w38 w37 w36 w35 w34 w33 w32 w31 w30 w29 w28 w27 w26 w25 w24 w23 w22 w21 w20
+ w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 vdd 0 retime

* logic clock input
XCckr ckr 0 cparasitic C=20f

.control
set num_threads=1
let vh = vsup/2

* pick the corner's release delay by its supply
* The release delay is the restart path's, from the REF edge at phase_reset to the first DIV
* edge less the whole DCO periods.
let release = 250e-12
let x2 = 165e-12
let tstop = 14.0e-9
if vsup < 1.17
  let release = 360e-12
  let x2 = 260e-12
  let tstop = 16.1e-9
end
if vsup > 1.23
  let release = 175e-12
  let x2 = 110e-12
  let tstop = 12.5e-9
end
let period = 1/(31*125e6)
alterparam x2 = $&x2
reset
echo "tdc: release delay $&release s, DCO period $&period s"

* run both cycles
tran 5p $&tstop
echo "tdc: transient done"

* edges at the block pins
meas tran tref1 when v(ref)=vh rise=1
meas tran tref2 when v(ref)=vh rise=2
meas tran tdiv1 when v(div)=vh rise=1
meas tran tdiv2 when v(div)=vh rise=2
meas tran tckr1 when v(ckr)=vh rise=1
meas tran tckr2 when v(ckr)=vh rise=2
meas tran tckp1 when v(xret.ckp)=vh rise=1
meas tran tckp2 when v(xret.ckp)=vh rise=2
meas tran tckpf1 when v(xret.ckp)=vh fall=1
meas tran tckpf2 when v(xret.ckp)=vh fall=2
meas tran idd avg i(Vdd) from=0.6n to=8.6n
let offset1 = tdiv1 - tref1
let offset2 = tdiv2 - tref2
let power_uw = -idd*vsup*1e6
let ckr_ps = (tckr2 - tref2)*1e12
let sample1 = tckp1 - 20e-12
let sample2 = tckp2 - 20e-12
let settle1 = tckpf1 + 200e-12
let settle2 = tckpf2 + 50e-12

* tap margins, decisions and captured words
* The first word must hold until just before the second capture.
let margin2 = vector(40)
let bit1 = vector(40)
let bit2 = vector(40)
let fast2 = vector(40)
let tcq = vector(40)
let word_errors = 0
let index = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  meas tran slow2 when v(xtdc.sm$k)=vh fall=2
  meas tran fastq2 when v(xtdc.fq$k)=vh rise=2
  meas tran level1 find v(t$k) at=$&sample1
  meas tran level2 find v(t$k) at=$&sample2
  meas tran held1 find v(w$k) at=$&settle1
  meas tran held2 find v(w$k) at=$&settle2
  meas tran kept1 find v(w$k) at=$&sample2
  let margin2[index] = fastq2 - slow2
  let margin_ps = margin2[index]*1e12
  echo "tdc: bit $k second-cycle margin $&margin_ps ps"
  let fast2[index] = fastq2 - tref2
  let bit1[index] = level1 gt vh
  let bit2[index] = level2 gt vh
  let word_errors = word_errors + ((held1 gt vh) ne bit1[index]) + ((held2 gt vh) ne bit2[index])
  let word_errors = word_errors + ((kept1 gt vh) ne bit1[index])
  let tcq[index] = 0
  if bit1[index] ne bit2[index]
    meas tran change when v(t$k)=vh cross=1 from=$&tref2
    let tcq[index] = change - fastq2
  end
  let index = index + 1
end

* arbiter balance point
* A tap's timing depends on the arbiters upstream of it and on whether they toggle, so the
* margins are those of the second cycle, where every upstream arbiter stays set.
let all_set = vecmin(bit1)
let top_clear = 1 - bit2[39]
let zero_max = -1
let one_min = 1
let index = 0
while index < 40
  if bit2[index] > 0.5
    if margin2[index] < one_min
      let one_min = margin2[index]
    end
  else
    if margin2[index] > zero_max
      let zero_max = margin2[index]
    end
  end
  let index = index + 1
end
let boundary = 40
let index = 39
while index >= 0
  if bit2[index] < 0.5
    let boundary = index
  end
  let index = index - 1
end
let balance = (zero_max + one_min)/2
let bracket_ps = (one_min - zero_max)*1e12
if boundary > 39
  let balance = one_min - (margin2[0] - margin2[39])/78
  let bracket_ps = (margin2[0] - margin2[39])/39*1e12
  echo "tdc: no arbiter clear in the second cycle, balance taken half a step below the least margin"
end
let balance_ps = balance*1e12
echo "tdc: arbiter balance $&balance_ps ps, bracket $&bracket_ps ps, first clear bit $&boundary"

* thresholds: bit k is set while DIV leads by less than threshold[k]
let threshold = vector(40)
let index = 0
while index < 40
  let threshold[index] = offset2 + margin2[index] - balance
  let threshold_ps = threshold[index]*1e12
  echo "tdc: bit $&index threshold $&threshold_ps ps"
  let index = index + 1
end

* step, range and linearity
let top = threshold[0]
let bottom = threshold[39]
let range_ps = (top - bottom)*1e12
let step_ps = range_ps/39
let dnl = 0
let monotonic = 1
let index = 0
while index < 39
  let width = (threshold[index] - threshold[index + 1])*1e12
  if width <= 0
    let monotonic = 0
  end
  if abs(width/step_ps - 1) > dnl
    let dnl = abs(width/step_ps - 1)
  end
  let index = index + 1
end
let dnl_lsb = dnl

* ramp of DIV against REF in 2 ps steps, from the thresholds
let x = bottom - 10e-12
while x < top + 10e-12
  let code = 0
  let index = 0
  while index < 40
    if x < threshold[index]
      let code = code + 1
    end
    let index = index + 1
  end
  let x_ps = x*1e12
  echo "ramp: div after ref $&x_ps ps, code $&code"
  let x = x + 2e-12
end

* restart landing window against the range
let low_margin = release - bottom
let high_margin = top - (release + period)
let restart_margin_ps = low_margin*1e12
if high_margin < low_margin
  let restart_margin_ps = high_margin*1e12
end
let centre = release + period/2
let code_lock = 0
let index = 0
while index < 40
  if centre < threshold[index]
    let code_lock = code_lock + 1
  end
  let index = index + 1
end

* word valid before CKR: the latest decision with the slowest clock-to-t seen
let tcq_max = vecmax(tcq)
let latest = vecmax(fast2) + tcq_max
let word_valid_margin_ps = (tckr2 - tref2 - latest)*1e12
let tcq_ps = tcq_max*1e12
let hold_margin_ps = (8e-9 + fast2[0] - (tckpf2 - tref2))*1e12

print step_ps range_ps restart_margin_ps word_valid_margin_ps
print dnl_lsb monotonic all_set top_clear boundary bracket_ps code_lock word_errors ckr_ps hold_margin_ps tcq_ps power_uw
quit
.endc
.end
