DCO tuning range, steps and amplitude
.option method=trap
.csparam vsup={vdd}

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
Vc4 c4s 0 0
Vc3 c3s 0 0
Vc2 c2s 0 0
Vc1 c1s 0 0
Vc0 c0s 0 0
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

* kick the tank, 1 pC
Ikick outp outn pulse(0 10m 20p 10p 10p 80p 1)

.control
set num_threads=1
save v(outp) v(outn) i(vct)
let fine_zero = vector(32)
let fine_full = vector(32)
let failures = 0

* measure every band at both ends of the fine range
let coarse = 0
while coarse < 32
  let bit = 0
  while bit < 5
    let level = vsup*(floor(coarse/2^bit) - 2*floor(coarse/2^(bit+1)))
    set source = "vc$&bit"
    alter $source dc = $&level
    let bit = bit + 1
  end
  foreach fine 0 255
    let level = vsup*$fine/255
    foreach source vf7 vf6 vf5 vf4 vf3 vf2 vf1 vf0
      alter $source dc = $&level
    end
    tran 5p 3.4n 0 5p
    let vdiff = v(outp) - v(outn)
    let period = -1
    let swing = 0
    meas tran period trig vdiff val=0 td=1.2n rise=1 targ vdiff val=0 td=1.2n rise=7
    meas tran swing max vdiff from=2.4n to=3.4n
    let freq = 6e-9/period
    let running = (period gt 0) and (swing gt 0.1)
    set result = "$&freq"
    set found = "$&running"
    destroy all
    if $found = 0
      let failures = failures + 1
      echo no oscillation at coarse $&coarse fine $fine
    end
    if $fine = 0
      let fine_zero[coarse] = $result
    else
      let fine_full[coarse] = $result
    end
  end
  let top = fine_zero[coarse]
  let bottom = fine_full[coarse]
  echo band $&coarse: $&bottom to $&top GHz
  let coarse = coarse + 1
end

* measure the settled amplitude in the lowest and the highest band
foreach fine 255 0
  let level = vsup*$fine/255
  foreach source vc4 vc3 vc2 vc1 vc0 vf7 vf6 vf5 vf4 vf3 vf2 vf1 vf0
    alter $source dc = $&level
  end
  tran 5p 8n 0 5p
  let vdiff = v(outp) - v(outn)
  let high = -1
  let low = 1
  meas tran high max vdiff from=6n to=8n
  meas tran low min vdiff from=6n to=8n
  meas tran tank_current avg i(vct) from=6n to=8n
  let amplitude = (high - low)/2
  if amplitude < 0.1
    let failures = failures + 1
    echo no oscillation in the settled run at fine $fine
  end
  let current = tank_current*1e3
  set amp = "$&amplitude"
  set cur = "$&current"
  destroy all
  if $fine = 255
    let amp_low = $amp
  else
    let amp_high = $amp
    let dco_current_ma = $cur
  end
end

* Overlap of bands c and c+1: f(c+1, fine 0) - f(c, fine 255),
* as a share of band c's fine range f(c, 0) - f(c, 255).
let overlap = 100*(fine_zero[1,31] - fine_full[0,30])/(fine_zero[0,30] - fine_full[0,30])
let overlap_min_pct = vecmin(overlap)
let fmin_ghz = fine_full[31]
let fmax_ghz = fine_zero[0]
let amp_low_v = amp_low
let amp_high_v = amp_high
let coarse_step_mhz = 1e3*(fine_zero[15] - fine_zero[16])
let fine_step_khz = 1e6*(fine_zero[16] - fine_full[16])/255
let dco_power_mw = dco_current_ma*vsup

* withhold the figures when any band failed to oscillate
if failures > 0
  print failures
else
  print fmin_ghz fmax_ghz overlap_min_pct amp_low_v amp_high_v coarse_step_mhz fine_step_khz dco_current_ma dco_power_mw failures
end

* log the CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
