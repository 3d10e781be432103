TDC fit, one REF and DIV pair
* Set delay to the DIV source delay after the REF source. fit_corner.spice
* includes the corner header and fit_blocks.spice the block netlists.
.include fit_corner.spice
.include fit_blocks.spice
.param delay=560p
.param ref_start=100p
.param edge=50p
.param after_ckr=0.6n
.option method=trap klu
.csparam vsup={vdd}
.csparam delay={delay}
.csparam ref_start={ref_start}
.csparam edge={edge}
.csparam after_ckr={after_ckr}

* power the drivers apart from the blocks
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* drive REF as the loop deck does, through a kit inverter pair
Vref refs 0 pwl(0 0 {ref_start} 0 {ref_start+edge} {vdd})
XPr1 refm refs vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XNr1 refm refs 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XPr2 ref refm vdrv vdrv sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XNr2 ref refm 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1

* drive DIV through a kit inverter pair, delay after REF
Vdiv divs 0 pwl(0 0 {ref_start+delay} 0 {ref_start+edge+delay} {vdd})
XPd1 divm divs vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNd1 divm divs 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPd2 div divm vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XNd2 div divm 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* pass REF and DIV to the TDC through dither cells at code 4, as the pll does
Vhigh high 0 {vdd}
Xdref ref high 0 0 ref_tdc vdd 0 dither
Xddiv div high 0 0 div_tdc vdd 0 dither
XCref_tdc ref_tdc 0 cparasitic C=3f
XCdiv_tdc div_tdc 0 cparasitic C=3f

* feed the TDC into its retime bank
Xtdc ref_tdc div_tdc t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 refr vdd 0 tdc
Xret ref t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ ckr w39 w38 w37 w36 w35 w34 w33 w32 w31 w30 w29 w28 w27 w26 w25 w24 w23 w22 w21 w20
+ w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 vdd 0 retime

* load REF with the divider's restart flop, idle as in lock
Xpr ref 0 rst vdd 0 phase_reset

* add the pll's wire loads
XCref ref 0 cparasitic C=15f
XCdiv div 0 cparasitic C=5f
XCckr ckr 0 cparasitic C=5f
XCrefr refr 0 cparasitic C=10f
XCrst rst 0 cparasitic C=8f
XCt39 t39 0 cparasitic C=2f
XCt38 t38 0 cparasitic C=2f
XCt37 t37 0 cparasitic C=2f
XCt36 t36 0 cparasitic C=2f
XCt35 t35 0 cparasitic C=2f
XCt34 t34 0 cparasitic C=2f
XCt33 t33 0 cparasitic C=2f
XCt32 t32 0 cparasitic C=2f
XCt31 t31 0 cparasitic C=2f
XCt30 t30 0 cparasitic C=2f
XCt29 t29 0 cparasitic C=2f
XCt28 t28 0 cparasitic C=2f
XCt27 t27 0 cparasitic C=2f
XCt26 t26 0 cparasitic C=2f
XCt25 t25 0 cparasitic C=2f
XCt24 t24 0 cparasitic C=2f
XCt23 t23 0 cparasitic C=2f
XCt22 t22 0 cparasitic C=2f
XCt21 t21 0 cparasitic C=2f
XCt20 t20 0 cparasitic C=2f
XCt19 t19 0 cparasitic C=2f
XCt18 t18 0 cparasitic C=2f
XCt17 t17 0 cparasitic C=2f
XCt16 t16 0 cparasitic C=2f
XCt15 t15 0 cparasitic C=2f
XCt14 t14 0 cparasitic C=2f
XCt13 t13 0 cparasitic C=2f
XCt12 t12 0 cparasitic C=2f
XCt11 t11 0 cparasitic C=2f
XCt10 t10 0 cparasitic C=2f
XCt9 t9 0 cparasitic C=2f
XCt8 t8 0 cparasitic C=2f
XCt7 t7 0 cparasitic C=2f
XCt6 t6 0 cparasitic C=2f
XCt5 t5 0 cparasitic C=2f
XCt4 t4 0 cparasitic C=2f
XCt3 t3 0 cparasitic C=2f
XCt2 t2 0 cparasitic C=2f
XCt1 t1 0 cparasitic C=2f
XCt0 t0 0 cparasitic C=2f

.control
set num_threads=1
let vh = vsup/2

* set DIV's source edge from delay
* A session of several trials sets delay before each and sends the lines below again.
let div_start = ref_start + delay
let div_top = div_start + edge
alter @vdiv[pwl] = [ 0 0 $&div_start 0 $&div_top $&vsup ]

* run until CKR rises and the retime's capture pulse has ended
* An arbiter near its balance can resolve late in the pulse and still set
* its bit, so the word counts only once the pulse is over. The 20 ns bound
* only guards a CKR that never rises.
stop when v(ckr) > $&vh
tran 5p 20n 0 5p
delete all
stop when v(xret.ckp) > $&vh
resume
delete all
stop when v(xret.ckp) < $&vh
resume

* then until every word bit has settled, at most after_ckr
let chunks = 0
let unsettled = 1
while unsettled > 0
  if chunks * 25p >= after_ckr
    break
  end
  let last = length(time) - 1
  let unsettled = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    let level = v(w$k)[last]
    if level > 0.2 * vsup
      if level < 0.8 * vsup
        let unsettled = unsettled + 1
      end
    end
  end
  if unsettled > 0
    let tstop = time[last] + 25p
    delete all
    stop when time > $&tstop
    resume
  end
  let chunks = chunks + 1
end
delete all
let last = length(time) - 1
let tend = time[last]
print tend

* count the time steps
let steps = length(time)
print steps

* time the edges at the pins
let tref = -1
let tdiv = -1
let tckr = -1
let trefr = -1
meas tran tref when v(ref)=vh rise=1
meas tran tdiv when v(div)=vh rise=1
meas tran tckr when v(ckr)=vh rise=1
meas tran trefr when v(refr)=vh rise=1
print tref tdiv tckr trefr

* read each stage's line edges and captured bit
* The line edges (the tdc's fast taps fq and each stage's slow tap sm) only steer the search for the
* boundaries, whose figures come from the captured word alone.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let fast = -1
  let slow = -1
  meas tran fast when v(xtdc.fq$k)=vh rise=1
  meas tran slow when v(xtdc.x{$k}.sm)=vh fall=1
  let level = v(w$k)[last]
  echo "fit_tdc: stage $k"
  print fast slow level
end
quit
.endc
.end
