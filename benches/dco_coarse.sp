DCO coarse step against an ideal step
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../build/netlist/coil.spice
.include ../build/netlist/dco.spice
.include ../build/netlist/dco_buffer.spice

.param vdd=1.2

* start at the carry, and at the fine code where the band search decides
* The LOCKED-like trade leaves fine 224, where LOCKED trades up.
.param start=15 fine=64 trade_from=224
.param f31=3.875g f30=3.75g
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

* Each change gets its 30 ns window and then 3 ns stretches until two in a
* row agree within 12 ppm. That leaves a drift under 4 ppm per ns, which moves
* the phase by under 2 ps over the next window. The start-up is run the same
* way.
.param window=30n stretch=3n settled=12e-6 stretches=24
.option method=trap
.csparam vsup={vdd}
.csparam start={start}
.csparam fine={fine}
.csparam trade_from={trade_from}
.csparam f31={f31}
.csparam f30={f30}
.csparam window={window}
.csparam stretch={stretch}
.csparam settled={settled}
.csparam stretches={stretches}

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

* drive the coarse code through 1 kohm with the logic's 30 ps edges
* The 1 kohm stands for a small logic cell's output, as in the dco bench, and
* the edges are those of the loop decks' d_cosim bridge. Each change rewrites
* the pulses, from the present level to the next.
Vc4 c4s 0 pulse({vdd*bit(start, 4)} {vdd*bit(start, 4)} 0 30p 30p 1 2)
Vc3 c3s 0 pulse({vdd*bit(start, 3)} {vdd*bit(start, 3)} 0 30p 30p 1 2)
Vc2 c2s 0 pulse({vdd*bit(start, 2)} {vdd*bit(start, 2)} 0 30p 30p 1 2)
Vc1 c1s 0 pulse({vdd*bit(start, 1)} {vdd*bit(start, 1)} 0 30p 30p 1 2)
Vc0 c0s 0 pulse({vdd*bit(start, 0)} {vdd*bit(start, 0)} 0 30p 30p 1 2)
XRc4 c4s c4 0 rppd w=1u l=3.5u m=1 b=0
XRc3 c3s c3 0 rppd w=1u l=3.5u m=1 b=0
XRc2 c2s c2 0 rppd w=1u l=3.5u m=1 b=0
XRc1 c1s c1 0 rppd w=1u l=3.5u m=1 b=0
XRc0 c0s c0 0 rppd w=1u l=3.5u m=1 b=0

* drive the fine code through 1 kohm in the same way
* Fine 64 is where the band search decides, so the settled stretches around
* each change also decide which band each N lands in. The fine code moves
* only for the trade at the end.
Vf7 f7s 0 pulse({vdd*bit(fine, 7)} {vdd*bit(fine, 7)} 0 30p 30p 1 2)
Vf6 f6s 0 pulse({vdd*bit(fine, 6)} {vdd*bit(fine, 6)} 0 30p 30p 1 2)
Vf5 f5s 0 pulse({vdd*bit(fine, 5)} {vdd*bit(fine, 5)} 0 30p 30p 1 2)
Vf4 f4s 0 pulse({vdd*bit(fine, 4)} {vdd*bit(fine, 4)} 0 30p 30p 1 2)
Vf3 f3s 0 pulse({vdd*bit(fine, 3)} {vdd*bit(fine, 3)} 0 30p 30p 1 2)
Vf2 f2s 0 pulse({vdd*bit(fine, 2)} {vdd*bit(fine, 2)} 0 30p 30p 1 2)
Vf1 f1s 0 pulse({vdd*bit(fine, 1)} {vdd*bit(fine, 1)} 0 30p 30p 1 2)
Vf0 f0s 0 pulse({vdd*bit(fine, 0)} {vdd*bit(fine, 0)} 0 30p 30p 1 2)
XRf7 f7s f7 0 rppd w=1u l=3.5u m=1 b=0
XRf6 f6s f6 0 rppd w=1u l=3.5u m=1 b=0
XRf5 f5s f5 0 rppd w=1u l=3.5u m=1 b=0
XRf4 f4s f4 0 rppd w=1u l=3.5u m=1 b=0
XRf3 f3s f3 0 rppd w=1u l=3.5u m=1 b=0
XRf2 f2s f2 0 rppd w=1u l=3.5u m=1 b=0
XRf1 f1s f1 0 rppd w=1u l=3.5u m=1 b=0
XRf0 f0s f0 0 rppd w=1u l=3.5u m=1 b=0

* kick the tank, 40 fC
Ikick outp outn pulse(0 1m 20p 10p 10p 30p 1)

.control
set num_threads=1
save v(outp) v(outn) v(c4) v(c3) v(c2) v(c1) v(c0) v(f7s) v(f6s) v(f5s) v(f4s) v(f3s) v(f2s) v(f1s) v(f0s)
let goal = vector(2)
let goal[0] = f31
let goal[1] = f30
let band = vector(2)*0 - 1
let known = vector(32)*0
let freq = vector(32)*0
let done = vector(1024)*0
let present = start
let present_fine = fine
let next_fine = fine
let trade = 0
let stage = 0
let changes = 0
let failures = 0

* start the tank at the start code
let now = window
stop when time > $&now
tran 5p 2u 0 5p
delete all

while stage lt 5
  * run stretches until two in a row agree
  let last = 0
  let count = 0
  let steady = 0
  while steady eq 0 and count lt stretches
    let now = now + stretch
    stop when time > $&now
    resume
    delete all
    let vdiff = v(outp) - v(outn)
    let from = now - stretch
    let stretch_period = -1
    meas tran stretch_period trig vdiff val=0 td=$&from rise=1 targ vdiff val=0 td=$&from rise=9
    if stretch_period le 0
      break
    end
    let frequency = 8/stretch_period
    if count gt 0
      let steady = abs(frequency/last - 1) lt settled
    end
    let last = frequency
    let count = count + 1
  end
  if steady eq 0
    echo coarse_step: code $&present did not settle in $&count stretches
    let failures = failures + 1
    break
  end
  if present_fine eq fine
    let freq[present] = frequency
    let known[present] = 1
  end
  echo coarse_step: code $&present fine $&present_fine settles at $&frequency Hz after $&count stretches

  * choose the next code
  let next = -1
  let turns = 0
  while next lt 0 and stage lt 3 and turns lt 8
    let turns = turns + 1
    if stage eq 0
      let next = 16
      if present eq 16
        let next = 15
      end
      if done[present*32 + next] eq 1
        let next = -1
        let stage = 1
      end
    else
      let target = goal[stage - 1]
      let found = band[stage - 1]
      if found eq 0 or found eq 31
        echo coarse_step: band $&found lies at the end of the coarse range
        let turns = 8
      end
      if found gt 0 and found lt 31
        * make both changes from the band
        let up = done[found*32 + found + 1]
        let down = done[found*32 + found - 1]
        if up eq 1 and down eq 1
          echo coarse_step: band $&found for $&target Hz
          let stage = stage + 1
        else
          if present ne found
            let next = found
          else
            let next = found - 1
            if up eq 0
              let next = found + 1
            end
          end
        end
      end
      if found lt 0
        * estimate the band from the law 1/f^2 linear in the code
        * Over fewer than four known codes the slope is 1.35% of band 0's
        * 1/f^2 a code, as in the tt fit. The corners differ by up to 6%, and
        * the steps that follow correct a wrong estimate.
        let low = 32
        let high = -1
        let index = 0
        while index lt 32
          if known[index] eq 1
            if index lt low
              let low = index
            end
            if index gt high
              let high = index
            end
          end
          let index = index + 1
        end
        let here = 1/freq[present]^2
        let slope = 0.0135*here/(1 + 0.0135*present)
        if high - low ge 4
          let slope = (1/freq[high]^2 - 1/freq[low]^2)/(high - low)
        end
        let estimate = floor(present + (1/target^2 - here)/slope)
        let estimate = estimate*(estimate ge 0)*(estimate le 31) + 31*(estimate gt 31)

        * step toward the band, and stop where the next code lies below the target
        if freq[present] gt target
          let next = present + 1
          if present lt 31
            if known[present + 1] eq 1
              if freq[present + 1] le target
                let band[stage - 1] = present
                let next = -1
              end
            end
          end
          if next gt 0 and estimate gt next
            let next = estimate
          end
        else
          let next = present - 1
          if present gt 0
            if known[present - 1] eq 1
              if freq[present - 1] gt target
                let band[stage - 1] = present - 1
                let next = -1
              end
            end
          end
          if next ge 0 and estimate lt next
            let next = estimate
          end
        end
      end
    end
  end
  if stage eq 4
    break
  end

  * trade one coarse step up for its fine equivalent, as LOCKED does
  * The trade value is the coarse step at fine 64 over the mean fine step
  * from fine 64 to the trade's fine code, both from this run's settled
  * stretches.
  if stage eq 3
    if present_fine eq fine
      let next = band[0]
      let next_fine = trade_from
    else
      let slope = (freq[present] - frequency)/(trade_from - fine)
      let trade = floor((freq[present] - freq[present + 1])/slope + 0.5)
      echo coarse_step: trade of $&trade fine steps from band $&present with a fine step of $&slope Hz
      if trade lt 64 or trade gt 250
        echo coarse_step: the trade lies outside 64 to 250 fine steps
        let failures = failures + 1
        break
      end
      let next = present + 1
      let next_fine = trade_from - trade
      let stage = 4
    end
  end
  if next lt 0 or next gt 31 or changes ge 18
    echo coarse_step: the search found no band or took 18 changes
    let failures = failures + 1
    break
  end

  * change the code at the pins
  let when = now + 10p
  let old4 = vsup*(floor(present/16) - 2*floor(present/32))
  let old3 = vsup*(floor(present/8) - 2*floor(present/16))
  let old2 = vsup*(floor(present/4) - 2*floor(present/8))
  let old1 = vsup*(floor(present/2) - 2*floor(present/4))
  let old0 = vsup*(floor(present) - 2*floor(present/2))
  let new4 = vsup*(floor(next/16) - 2*floor(next/32))
  let new3 = vsup*(floor(next/8) - 2*floor(next/16))
  let new2 = vsup*(floor(next/4) - 2*floor(next/8))
  let new1 = vsup*(floor(next/2) - 2*floor(next/4))
  let new0 = vsup*(floor(next) - 2*floor(next/2))
  alter @vc4[pulse] = [ $&old4 $&new4 $&when 30p 30p 1 2 ]
  alter @vc3[pulse] = [ $&old3 $&new3 $&when 30p 30p 1 2 ]
  alter @vc2[pulse] = [ $&old2 $&new2 $&when 30p 30p 1 2 ]
  alter @vc1[pulse] = [ $&old1 $&new1 $&when 30p 30p 1 2 ]
  alter @vc0[pulse] = [ $&old0 $&new0 $&when 30p 30p 1 2 ]
  let old_fine7 = vsup*(floor(present_fine/128) - 2*floor(present_fine/256))
  let new_fine7 = vsup*(floor(next_fine/128) - 2*floor(next_fine/256))
  alter @vf7[pulse] = [ $&old_fine7 $&new_fine7 $&when 30p 30p 1 2 ]
  let old_fine6 = vsup*(floor(present_fine/64) - 2*floor(present_fine/128))
  let new_fine6 = vsup*(floor(next_fine/64) - 2*floor(next_fine/128))
  alter @vf6[pulse] = [ $&old_fine6 $&new_fine6 $&when 30p 30p 1 2 ]
  let old_fine5 = vsup*(floor(present_fine/32) - 2*floor(present_fine/64))
  let new_fine5 = vsup*(floor(next_fine/32) - 2*floor(next_fine/64))
  alter @vf5[pulse] = [ $&old_fine5 $&new_fine5 $&when 30p 30p 1 2 ]
  let old_fine4 = vsup*(floor(present_fine/16) - 2*floor(present_fine/32))
  let new_fine4 = vsup*(floor(next_fine/16) - 2*floor(next_fine/32))
  alter @vf4[pulse] = [ $&old_fine4 $&new_fine4 $&when 30p 30p 1 2 ]
  let old_fine3 = vsup*(floor(present_fine/8) - 2*floor(present_fine/16))
  let new_fine3 = vsup*(floor(next_fine/8) - 2*floor(next_fine/16))
  alter @vf3[pulse] = [ $&old_fine3 $&new_fine3 $&when 30p 30p 1 2 ]
  let old_fine2 = vsup*(floor(present_fine/4) - 2*floor(present_fine/8))
  let new_fine2 = vsup*(floor(next_fine/4) - 2*floor(next_fine/8))
  alter @vf2[pulse] = [ $&old_fine2 $&new_fine2 $&when 30p 30p 1 2 ]
  let old_fine1 = vsup*(floor(present_fine/2) - 2*floor(present_fine/4))
  let new_fine1 = vsup*(floor(next_fine/2) - 2*floor(next_fine/4))
  alter @vf1[pulse] = [ $&old_fine1 $&new_fine1 $&when 30p 30p 1 2 ]
  let old_fine0 = vsup*(floor(present_fine/1) - 2*floor(present_fine/2))
  let new_fine0 = vsup*(floor(next_fine/1) - 2*floor(next_fine/2))
  alter @vf0[pulse] = [ $&old_fine0 $&new_fine0 $&when 30p 30p 1 2 ]
  echo coarse_step: change $&present fine $&present_fine to $&next fine $&next_fine at $&when s
  if present_fine eq fine and next_fine eq fine
    let done[present*32 + next] = 1
  end
  let present = next
  let present_fine = next_fine
  let changes = changes + 1

  * run the window
  let now = when + window
  stop when time > $&now
  resume
  delete all
end

* write the tank and the codes for the edge count
* The coarse code is taken at the pins. The fine pins carry a ripple of the
* tank through their drivers' gates, a tenth of a step in the code sum, so
* the fine code is taken at its sources.
if failures eq 0
  let tank = v(outp) - v(outn)
  let code = (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0))/vsup
  let fine_code = (128*v(f7s) + 64*v(f6s) + 32*v(f5s) + 16*v(f4s) + 8*v(f3s) + 4*v(f2s) + 2*v(f1s) + v(f0s))/vsup
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  wrdata coarse_step.txt tank code fine_code
  echo coarse_step: $&changes changes written
end
rusage time tranpoints accept

* log the CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
