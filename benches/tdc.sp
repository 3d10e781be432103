Vernier TDC and retime, transfer, capture and restart landing
* the TDC parent beside the leaves that signoff supplies
.include ../build/netlist/tdc.spice
* KLU gives the same figures as the default solver here, for a third less CPU
.option method=trap klu
.csparam vsup={vdd}
.param x1=0 x2=261p x3=1.5n
* The test DIV of the second cycle moves by div_shift, 0 in sign-off (make tdc-sweep moves it).
.param div_shift=0
.csparam div_shift={div_shift}
.param fdrive={31*125e6 + 125e6/8}
.csparam tdrive={1/(31*125e6 + 125e6/8)}

* one divider with its restart flop, bias, drive and loads
* The drive holds its middle level until delay, then starts from the middle of a rising swing.
.subckt restart_divider ref arms divs div pp pn vdd vdrv delay=0
Xbias ib_dco ib_buf1 ib_buf0 ib_psc ib_div2 vdd 0 bias

* tank swing into the DCO buffer, 0.8 V differential through 100 ohm
Vtp tp 0 sin({vdd-0.1} 0.4 {fdrive} {delay} 0 0)
Vtn tn 0 sin({vdd-0.1} -0.4 {fdrive} {delay} 0 0)
XRtp tp inp 0 rppd w=4u l=1.54u m=1 b=0
XRtn tn inn 0 rppd w=4u l=1.54u m=1 b=0

* divider, N = 31
Xbuf inp inn bp bn ib_buf0 vdd 0 dco_buffer
Xpsc bp bn mc rst pp pn ib_psc vdd 0 prescaler
Xconv pp pn clk vdd 0 cml2cmos
Xcnt clk s rst mc div ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 vdd 0 counter
Xpr ref arm rst vdd 0 phase_reset
XSn s 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSp s 0 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCdiv div 0 cparasitic C=10f

* arm through a kit inverter
XAn arm arms 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XAp arm arms vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* load div with the merge gate of the TDC's test DIV
XPd1 divd divs vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNd1 divd divs 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPd2 divp divd vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNd2 divp divd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPo1 divo divp vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XPo2 divm div divo vdrv sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XNo1 divm divp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNo2 divm div 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPo3 divt divm vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNo3 divt divm 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* load each ring tap with 10 fF of wire and a logic input
XLoad_ring7_n ring7b ring7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring7_p ring7b ring7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring7 ring7 0 cparasitic C=10f
XLoad_ring6_n ring6b ring6 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring6_p ring6b ring6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring6 ring6 0 cparasitic C=10f
XLoad_ring5_n ring5b ring5 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring5_p ring5b ring5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring5 ring5 0 cparasitic C=10f
XLoad_ring4_n ring4b ring4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring4_p ring4b ring4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring4 ring4 0 cparasitic C=10f
XLoad_ring3_n ring3b ring3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring3_p ring3b ring3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring3 ring3 0 cparasitic C=10f
XLoad_ring2_n ring2b ring2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring2_p ring2b ring2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring2 ring2 0 cparasitic C=10f
XLoad_ring1_n ring1b ring1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring1_p ring1b ring1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring1 ring1 0 cparasitic C=10f
XLoad_ring0_n ring0b ring0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_ring0_p ring0b ring0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_ring0 ring0 0 cparasitic C=10f
.ends

* REF input of the TDC or the retime, as a load on a divider's REF
.subckt ref_input ref vdd
XPi refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNi refb ref 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCi refb 0 cparasitic C=1f
XPn refn refb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNn refn refb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

* supplies, the drivers apart from the blocks
Vdd vdd 0 {vdd}
Vtdc vtdc 0 {vdd}
Vdrv vdrv 0 {vdd}

* REF at 125 MHz through a kit inverter pair, into the TDC, the retime and an idle restart flop
Vref refs 0 pulse(0 {vdd} 0.6n 40p 40p 3.96n 8n)
XPr1 refd refs vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNr1 refd refs 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPr2 ref refd vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNr2 ref refd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xpr ref 0 rst vdd 0 phase_reset

* test DIV for the three cycles, through the divider's merge gate with div held low
* In the first cycle DIV leads by more than the range and sets every arbiter. In the second
* DIV leads by about the top threshold, so only the top arbiter is near its balance. In the
* third DIV lags by more than the range, so every tap set in the second cycle clears.
Vdiv divs 0 pwl(0 0 {0.6n+x1} 0 {0.64n+x1} {vdd} {4.6n+x1} {vdd} {4.64n+x1} 0
+ {8.6n+x2} 0 {8.64n+x2} {vdd} {12.6n+x2} {vdd} {12.64n+x2} 0
+ {16.6n+x3} 0 {16.64n+x3} {vdd})
XPd1 divd divs vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNd1 divd divs 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPd2 divp divd vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNd2 divp divd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPo1 divo divp vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XPo2 divm 0 divo vdrv sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XNo1 divm divp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNo2 divm 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPo3 divt divm vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNo3 divt divm 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* REF for the restarts, two releases 45.5 drive periods apart
* Each divider's REF passes a kit inverter pair loaded as the TDC and the retime load REF. The
* second release meets the drive half a period further on, and divider 1's drive starts three
* quarters of a period late, so the four landings step through the DCO period in quarters.
* The second arm comes at least 1.7 ns after the first landings and holds the reset for
* about 1 ns. An arm 0.6 ns after a landing gave a runt div pulse at the release (ss, drive a
* quarter period on), which the count check then rejects.
Vrefr refrs 0 pulse(0 {vdd} 0.6n 40p 40p 3.96n {45.5/fdrive})
Varm arms 0 pwl(0 0 0.2n 0 0.25n {vdd} 11.1n {vdd} 11.15n 0 11.3n 0 11.35n {vdd})
XPr1_0 refd0 refrs vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNr1_0 refd0 refrs 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPr2_0 ref0 refd0 vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNr2_0 ref0 refd0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XLtdc0 ref0 vdd ref_input
XLret0 ref0 vdd ref_input
XPr1_1 refd1 refrs vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNr1_1 refd1 refrs 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPr2_1 ref1 refd1 vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNr2_1 ref1 refd1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XLtdc1 ref1 vdd ref_input
XLret1 ref1 vdd ref_input
Xr0 ref0 arms divs div0 pp0 pn0 vdd vdrv restart_divider delay=0
Xr1 ref1 arms divs div1 pp1 pn1 vdd vdrv restart_divider delay={0.75/fdrive}

* TDC into its retime bank
Xtdc ref divt t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 refr vtdc 0 tdc
Xret ref t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ ckr w39 w38 w37 w36 w35 w34 w33 w32 w31 w30 w29 w28 w27 w26 w25 w24 w23 w22 w21 w20
+ w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 vtdc 0 retime

* logic clock input
XCckr ckr 0 cparasitic C=20f

* load refr with 10 fF of wire and a logic input
XLoad_refr_n refrb refr 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLoad_refr_p refrb refr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XWire_refr refr 0 cparasitic C=10f

.control
set num_threads=1
let vh = vsup/2
let v10 = 0.1*vsup
let period = tdrive
let missing = 0

* pick the corner's test DIV delay and stop time by its supply
* The stop time covers the latest second landing and the third cycle's top tap with time to spare.
let x2 = 247e-12
let tstop = 21.5e-9
if vsup < 1.17
  let x2 = 386e-12
  let tstop = 23.5e-9
end
if vsup > 1.23
  let x2 = 158e-12
  let tstop = 21.0e-9
end
let x2 = x2 + div_shift
alterparam x2 = $&x2
reset
echo "tdc: DCO drive period $&period s, test DIV delay $&x2 s, moved by $&div_shift s"

* keep only the nodes that are measured
save v(ref) v(divt) v(ckr) v(xret.ckp) i(vtdc)
foreach k 0 1
  save v(ref$k) v(div$k) v(pp$k) v(pn$k)
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  save v(t$k) v(w$k) v(xtdc.x{$k}.sm) v(xtdc.fq$k)
end

* run the three test cycles and the four restarts
tran 5p $&tstop
echo "tdc: transient done"

* edges at the block pins
* Each measure starts from a value that it cannot find, so one that finds nothing is caught.
let tref1 = -1
let tref2 = -1
let tdiv1 = -1
let tdiv2 = -1
let tckr1 = -1
let tckr2 = -1
let tckp1 = -1
let tckp2 = -1
let tckpf1 = -1
let tckpf2 = -1
let tclosed = -1
let idd = 1
meas tran tref1 when v(ref)=vh rise=1
meas tran tref2 when v(ref)=vh rise=2
meas tran tdiv1 when v(divt)=vh rise=1
meas tran tdiv2 when v(divt)=vh rise=2
meas tran tckr1 when v(ckr)=vh rise=1
meas tran tckr2 when v(ckr)=vh rise=2
meas tran tckp1 when v(xret.ckp)=vh rise=1
meas tran tckp2 when v(xret.ckp)=vh rise=2
meas tran tckpf1 when v(xret.ckp)=vh fall=1
meas tran tckpf2 when v(xret.ckp)=vh fall=2
meas tran tclosed when v(xret.ckp)=v10 fall=2
meas tran idd avg i(vtdc) from=0.6n to=8.6n
* Comparisons in a let take gt and lt, since > and < there redirect the output.
let pin_edges = (tref1 gt 0) & (tref2 gt 0) & (tdiv1 gt 0) & (tdiv2 gt 0) & (tckr1 gt 0) & (tckr2 gt 0)
let pin_edges = pin_edges & (tckp1 gt 0) & (tckp2 gt 0) & (tckpf1 gt 0) & (tckpf2 gt 0) & (tclosed gt 0) & (idd lt 0.5)
if pin_edges < 0.5
  let missing = missing + 1
  echo "tdc: an edge at the block pins or the supply current was not found"
end
let offset1 = tdiv1 - tref1
let offset2 = tdiv2 - tref2
let power_uw = -idd*vsup*1e6
let ckr_ps = (tckr2 - tref2)*1e12
let sample1 = tckp1 - 20e-12
let sample2 = tckp2 - 20e-12
let settle1 = tckpf1 + 200e-12
let settle2 = tckpf2 + 50e-12
let window_ok = 1
if settle2 > tstop - 1e-9
  let window_ok = 0
  echo "tdc: the second capture ends after the stop time"
end

* tap margins, decisions and captured words
* The first word must hold until just before the second capture. A tap's last change is its
* last crossing between the second REF edge and the end of the second capture, so a late
* flip of an arbiter near its balance counts as well as its first edge.
let margin2 = vector(40)
let bit1 = vector(40)
let bit2 = vector(40)
let fast2 = vector(40)
let tcq = vector(40)
let hold = vector(40)
let word_errors = 0
let changes_found = 1
let holds_found = 0
let index = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let slow2 = -1
  let fastq2 = -1
  let level1 = -10
  let level2 = -10
  let held1 = -10
  let held2 = -10
  let kept1 = -10
  meas tran slow2 when v(xtdc.x{$k}.sm)=vh fall=2
  meas tran fastq2 when v(xtdc.fq$k)=vh rise=2
  meas tran level1 find v(t$k) at=$&sample1
  meas tran level2 find v(t$k) at=$&sample2
  meas tran held1 find v(w$k) at=$&settle1
  meas tran held2 find v(w$k) at=$&settle2
  meas tran kept1 find v(w$k) at=$&sample2
  if (slow2 < 0) | (fastq2 < 0) | (level1 < -5) | (level2 < -5) | (held1 < -5) | (held2 < -5) | (kept1 < -5)
    let missing = missing + 1
    echo "tdc: bit $k, a line edge or a level was not found"
  end
  let margin2[index] = fastq2 - slow2
  let margin_ps = margin2[index]*1e12
  echo "tdc: bit $k second-cycle margin $&margin_ps ps"
  let fast2[index] = fastq2 - tref2
  let bit1[index] = level1 gt vh
  let bit2[index] = level2 gt vh
  let word_errors = word_errors + ((held1 gt vh) ne bit1[index]) + ((held2 gt vh) ne bit2[index])
  let word_errors = word_errors + ((kept1 gt vh) ne bit1[index])
  let low2 = 1e3
  let high2 = -1e3
  meas tran low2 min v(t$k) from=$&tref2 to=$&settle2
  meas tran high2 max v(t$k) from=$&tref2 to=$&settle2
  let tcq[index] = 0
  if (low2 > 1e2) | (high2 < -1e2)
    let changes_found = 0
    echo "tdc: bit $k has no level in the second cycle"
  end
  if (low2 < vh) & (high2 > vh)
    let change = 0
    meas tran change when v(t$k)=vh cross=last from=$&tref2 to=$&settle2
    if change > tref2
      let tcq[index] = change - fastq2
      let tcq_ps = tcq[index]*1e12
      echo "tdc: bit $k last change $&tcq_ps ps after its decision"
    else
      let changes_found = 0
      echo "tdc: bit $k crosses half supply but its last crossing was not found"
    end
  end

  * hold: the first change after the capturing CKR edge, against the capture pulse closing
  let hold[index] = 1
  if bit2[index] > 0.5
    let clear3 = -1
    meas tran clear3 when v(t$k)=vh fall=1 from=$&tckr2
    if clear3 > tckr2
      let hold[index] = clear3 - tclosed
      let holds_found = holds_found + 1
    else
      let missing = missing + 1
      echo "tdc: bit $k is set in the second cycle and does not clear in the third"
    end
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

* restart landings: first div after each release, less 31 drive periods
* A landing is the release delay the TDC sees in lock. It is taken at the divider's div, which
* is the TDC's div pin in the loop, while the thresholds are taken at the TDC pin, so the merge
* gates drop out. The swallow is checked on the prescaler, whose first 14 periods after release
* must hold exactly one divide by 3.
let landing = vector(4)
let landings_found = 0
let release_count_ok = 1
let index = 0
foreach edge 1 2
  foreach k 0 1
    let trel = 0
    let tland = 0
    let tpsc1 = 0
    let tpsc15 = 0
    meas tran trel when v(ref$k)=vh rise=$edge
    meas tran tland when v(div$k)=vh rise=1 td=$&trel
    meas tran tpsc1 when v(pp$k)=v(pn$k) rise=1 td=$&trel
    meas tran tpsc15 when v(pp$k)=v(pn$k) rise=15 td=$&trel
    if (trel > 0) & (tland > trel)
      let landings_found = landings_found + 1
      let landing[index] = tland - trel - 31*period
      let landing_ps = landing[index]*1e12
      echo "tdc: divider $k, release $edge, landing $&landing_ps ps"
    else
      echo "tdc: divider $k, release $edge, no release or no div edge found"
    end
    if (tpsc1 <= trel) | (abs(tpsc15 - tpsc1 - 29*period) > period/4) | (tland < tpsc15) | (tland - tpsc15 > 3*period)
      let release_count_ok = 0
      echo "tdc: divider $k, release $edge, prescaler count wrong"
    end
    let index = index + 1
  end
end

* word valid before CKR: the latest decision with the slowest last change seen
let tcq_max = vecmax(tcq)
let latest = vecmax(fast2) + tcq_max
let word_valid_margin_ps = (tckr2 - tref2 - latest)*1e12
let tcq_ps = tcq_max*1e12

* hold margin: the earliest change after the capture, less the time the capture pulse stays open
let hold_time_ps = (tclosed - tckr2)*1e12
let hold_margin_ps = vecmin(hold)*1e12
let first_change_ps = (vecmin(hold) + tclosed - tckr2)*1e12

* figures, none when a measure found nothing
if missing > 0
  echo "tdc: $&missing measures found nothing, no figures"
else
  print step_ps range_ps release_count_ok
  print dnl_lsb monotonic all_set top_clear boundary bracket_ps ckr_ps power_uw
  if (landings_found > 3.5) & (release_count_ok > 0.5)
    * landing window against the range
    * Any one-period window that holds every landing lies inside [latest - T, earliest + T].
    let landing_min_ps = vecmin(landing)*1e12
    let landing_max_ps = vecmax(landing)*1e12
    let window_low = vecmax(landing) - period
    let window_high = vecmin(landing) + period
    let window_low_ps = window_low*1e12
    let window_high_ps = window_high*1e12
    let low_margin = window_low - bottom
    let high_margin = top - window_high
    let restart_margin_ps = low_margin*1e12
    if high_margin < low_margin
      let restart_margin_ps = high_margin*1e12
    end
    let centre = (window_low + window_high)/2
    let code_lock = 0
    let index = 0
    while index < 40
      if centre < threshold[index]
        let code_lock = code_lock + 1
      end
      let index = index + 1
    end
    print restart_margin_ps landing_min_ps landing_max_ps window_low_ps window_high_ps code_lock
  else
    echo "tdc: a landing is missing or a count is wrong, no restart margin"
  end
  if holds_found > 0.5
    print hold_margin_ps hold_time_ps first_change_ps
  else
    echo "tdc: no tap is set in the second cycle, no hold margin"
  end
  if window_ok > 0.5
    print word_errors
    if changes_found > 0.5
      print word_valid_margin_ps tcq_ps
    else
      echo "tdc: a tap's last change is missing, no word valid margin"
    end
  else
    echo "tdc: no word check, the stop time is too early"
  end
end

* log the CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
