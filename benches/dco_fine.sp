DCO fine bank steps at the binary carries

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../build/netlist/coil.spice
.include ../build/netlist/dco.spice
.include ../build/netlist/dco_buffer.spice

* measure band 11, where the loop bench's DCO fit places N = 31 at tt
.param vdd=1.2 coarse=11

* The tank's amplitude and the DCO bias settle together with a time constant
* of about 20 ns after the kick, pulling the frequency by over 1 MHz, so the
* first window waits 120 ns.
.param settle=120n fine_settle=1.5n window=4n
.option method=trap
.csparam vsup={vdd}
.csparam coarse={coarse}
.csparam settle={settle}
.csparam fine_settle={fine_settle}
.csparam window={window}

* power and bias the block
Vdd vdd 0 {vdd}
Vct vdd ct 0
Xbias ib_dco ib_buf1 ib_buf0 ib_psc ib_div2 vdd 0 bias

* load the tank with both buffers
Xcoil outp outn ct coil
Xdco outp outn c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 ib_dco vdd 0 dco
Xbuf1 outp outn buf1p buf1n ib_buf1 vdd 0 dco_buffer
Xbuf0 outp outn buf0p buf0n ib_buf0 vdd 0 dco_buffer
XCl1 buf1p 0 cparasitic C=20f
XCl2 buf1n 0 cparasitic C=20f
XCl3 buf0p 0 cparasitic C=20f
XCl4 buf0n 0 cparasitic C=20f

* drive the codes through 1 kohm
Vc4 c4s 0 {vdd*(floor(coarse/16) - 2*floor(coarse/32))}
Vc3 c3s 0 {vdd*(floor(coarse/8) - 2*floor(coarse/16))}
Vc2 c2s 0 {vdd*(floor(coarse/4) - 2*floor(coarse/8))}
Vc1 c1s 0 {vdd*(floor(coarse/2) - 2*floor(coarse/4))}
Vc0 c0s 0 {vdd*(floor(coarse/1) - 2*floor(coarse/2))}
Vf7 f7s 0 0
Vf6 f6s 0 0
Vf5 f5s 0 0
Vf4 f4s 0 0
Vf3 f3s 0 0
Vf2 f2s 0 0
Vf1 f1s 0 0
Vf0 f0s 0 0
XRc4 c4s c4 0 rppd w=1u l=3.5u m=1 b=0
XRc3 c3s c3 0 rppd w=1u l=3.5u m=1 b=0
XRc2 c2s c2 0 rppd w=1u l=3.5u m=1 b=0
XRc1 c1s c1 0 rppd w=1u l=3.5u m=1 b=0
XRc0 c0s c0 0 rppd w=1u l=3.5u m=1 b=0
XRf7 f7s f7 0 rppd w=1u l=3.5u m=1 b=0
XRf6 f6s f6 0 rppd w=1u l=3.5u m=1 b=0
XRf5 f5s f5 0 rppd w=1u l=3.5u m=1 b=0
XRf4 f4s f4 0 rppd w=1u l=3.5u m=1 b=0
XRf3 f3s f3 0 rppd w=1u l=3.5u m=1 b=0
XRf2 f2s f2 0 rppd w=1u l=3.5u m=1 b=0
XRf1 f1s f1 0 rppd w=1u l=3.5u m=1 b=0
XRf0 f0s f0 0 rppd w=1u l=3.5u m=1 b=0

* start the tank with a 40 fC kick
Ikick outp outn pulse(0 1m 20p 10p 10p 30p 1)

.control
set num_threads=1
save v(outp) v(outn)
let failures = 0

* list the fine codes
* Each carry's lower code is measured before and after its upper code, so
* that a drift that is still linear cancels in their mean.
compose codes values 0 1 2 1 3 4 3 7 8 7 15 16 15 31 32 31 63 64 63 127 128 127 255
let count = length(codes)
let starts = vector(count)
let stops = vector(count)

* run to the end of the first window
let starts[0] = settle
let now = settle + window
let stops[0] = now
let end_time = now + (count - 1)*(fine_settle + window)
stop when time > $&now
tran 5p $&end_time 0 5p
delete all

* step the fine code
* Each step halts the transient at the end of a window, sets the next code
* and resumes to the end of its window.
let step = 1
while step < count
  let fine = codes[step]
  let bit = 0
  while bit < 8
    let level = vsup*(floor(fine/2^bit) - 2*floor(fine/2^(bit+1)))
    set source = "vf$&bit"
    alter $source dc = $&level
    let bit = bit + 1
  end
  let starts[step] = now + fine_settle
  let now = starts[step] + window
  let stops[step] = now
  if step < count - 1
    stop when time > $&now
  end
  resume
  delete all
  let step = step + 1
end
let time_steps = length(time)

* measure each window's frequency
* The period is the slope of a least-squares line through every rising zero
* crossing inside the window. Take each crossing as its distance from the
* first, since a measure keeps only seven digits of what it finds.
let vdiff = v(outp) - v(outn)
let frequencies = vector(count)
let step = 0
while step < count
  let begin = starts[step]
  let code = codes[step]
  let stop_time = stops[step]
  let swing = -1
  meas tran swing max vdiff from=$&begin to=$&stop_time
  if swing < 0.1
    let failures = failures + 1
    echo "dco_fine: no oscillation over 0.1 V in the window of fine $&code"
  end
  let first_rise = -1
  let first_period = -1
  meas tran first_rise when vdiff=0 rise=1 td=$&begin
  meas tran first_period trig vdiff val=0 rise=1 td=$&begin targ vdiff val=0 rise=2 td=$&begin
  let periods = 1
  if (first_rise > begin) and (first_period > 0)
    let periods = floor((stop_time - first_rise)/first_period)
  end
  if periods < 8
    let failures = failures + 1
    echo "dco_fine: fewer than 8 periods in the window of fine $&code"
    let periods = 1
  end
  let rises = vector(periods + 1)
  let index = vector(periods + 1)
  let rises[0] = 0
  let rise = 2
  while rise <= periods + 1
    let offset = -1
    meas tran offset trig vdiff val=0 rise=1 td=$&begin targ vdiff val=0 rise=$&rise td=$&begin
    if (offset <= rises[rise - 2]) or (first_rise + offset > stop_time)
      let failures = failures + 1
      echo "dco_fine: rise $&rise missing in the window of fine $&code"
    end
    let rises[rise - 1] = offset
    let rise = rise + 1
  end
  let centred = index - mean(index)
  let period = mean(centred*(rises - mean(rises)))/mean(centred*centred)
  let frequencies[step] = 1/period
  let step = step + 1
end

* compare each carry's step with the band's mean step
let mean_step = (frequencies[0] - frequencies[count - 1])/255
if mean_step <= 0
  let failures = failures + 1
  echo "dco_fine: fine code 255 does not lower the frequency"
  let mean_step = 1
end
let dnl = vector(7)
let repeat = vector(7)
let carry = 0
while carry < 7
  let lower = 3*carry + 1
  let carry_step = (frequencies[lower] + frequencies[lower + 2])/2 - frequencies[lower + 1]
  let dnl[carry] = carry_step/mean_step - 1
  let repeat[carry] = abs(frequencies[lower + 2] - frequencies[lower])/mean_step
  let bit = carry + 1
  let upper = codes[lower + 1]
  let value = dnl[carry]
  let drift = repeat[carry]
  echo "dco_fine: carry to bit $&bit (fine $&upper): dnl $&value steps, lower code repeats within $&drift steps"
  let carry = carry + 1
end

* hold the repeat of every lower code to 0.05 steps
* The two windows of a lower code lie 11 ns apart, so the check covers the
* measurement's resolution and any drift left by the settling.
let fine_repeat_steps = vecmax(repeat)
if fine_repeat_steps > 0.05
  let failures = failures + 1
  echo "dco_fine: a lower code repeats only within $&fine_repeat_steps steps"
end

* take the worst carry by magnitude
let fine_dnl_max = vecmax(dnl)
let fine_dnl_min = vecmin(dnl)
let fine_dnl = fine_dnl_max
if abs(fine_dnl_min) > abs(fine_dnl_max)
  let fine_dnl = fine_dnl_min
end
let fine_step_khz = mean_step/1e3
let f_top_ghz = frequencies[0]/1e9
let f_bottom_ghz = frequencies[count - 1]/1e9
let band = coarse

* print a failing figure when any check failed
if failures > 0
  let fine_dnl = 99
  print failures fine_dnl
else
  print band f_top_ghz f_bottom_ghz fine_step_khz fine_dnl fine_dnl_max fine_dnl_min fine_repeat_steps time_steps
end

* log the CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
