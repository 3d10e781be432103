DCO fit, one band on a settled oscillation
* points 0 measures fine 0, 128 and 255 after the settling time, points 1
* adds the single-bit fine codes, and points 2 measures fine 128 alone. Set
* fine to the first fine code measured. fit_corner.spice includes the corner
* header and fit_blocks.spice the block netlists.
.include fit_corner.spice
.include fit_blocks.spice
.include fit_tank.inc
.param coarse=11
.param fine=0
.param points=0
* The tank ran 1.6 MHz slow just after a kicked start at tt and recovered with
* about 17 ns as the bias node settled, so the first window waits 60 ns.
.param settle=60n
.param fine_settle=2n
.param window=2.5n
.option method=trap
.csparam vsup={vdd}
.csparam coarse={coarse}
.csparam points={points}
.csparam settle={settle}
.csparam fine_settle={fine_settle}
.csparam window={window}

* power the tank
Vdd vdd 0 {vdd}

* hold the codes at their first values
Vc4 c4 0 {vdd*(floor(coarse/16) - 2*floor(coarse/32))}
Vc3 c3 0 {vdd*(floor(coarse/8) - 2*floor(coarse/16))}
Vc2 c2 0 {vdd*(floor(coarse/4) - 2*floor(coarse/8))}
Vc1 c1 0 {vdd*(floor(coarse/2) - 2*floor(coarse/4))}
Vc0 c0 0 {vdd*(floor(coarse/1) - 2*floor(coarse/2))}
Vf7 f7 0 {vdd*(floor(fine/128) - 2*floor(fine/256))}
Vf6 f6 0 {vdd*(floor(fine/64) - 2*floor(fine/128))}
Vf5 f5 0 {vdd*(floor(fine/32) - 2*floor(fine/64))}
Vf4 f4 0 {vdd*(floor(fine/16) - 2*floor(fine/32))}
Vf3 f3 0 {vdd*(floor(fine/8) - 2*floor(fine/16))}
Vf2 f2 0 {vdd*(floor(fine/4) - 2*floor(fine/8))}
Vf1 f1 0 {vdd*(floor(fine/2) - 2*floor(fine/4))}
Vf0 f0 0 {vdd*(floor(fine/1) - 2*floor(fine/2))}

* build the tank with its loads
Xtank dco_p dco_n c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 vdd fit_tank

* start the tank with a 40 fC kick
Ikick dco_p dco_n pulse(0 1m 20p 10p 10p 30p 1)

.control
set num_threads=1
save v(dco_p) v(dco_n)

* list the fine codes
* The coarse code stays, since a bank that switches takes tens of ns to
* settle, and the bias settles from the start over the settling time.
let fines = vector(10)
let count = 3
let fines[1] = 128
let fines[2] = 255
if points = 1
  let count = 10
  let fines[1] = 1
  let fines[2] = 2
  let fines[3] = 4
  let fines[4] = 8
  let fines[5] = 16
  let fines[6] = 32
  let fines[7] = 64
  let fines[8] = 128
  let fines[9] = 255
end
if points = 2
  let count = 1
  let fines[0] = 128
end

* run to the end of the settling time
let now = settle
stop when time > $&now
tran 5p 2u 0 5p
delete all

* measure each fine code in its window
* Each window halts the transient, sets the fine code, and resumes to the
* end of the window. The tank voltage is written at the end.
let step = 0
while step < count
  let fine = fines[step]
  let wait = 0
  if step > 0
    let wait = fine_settle
    let bit = 0
    while bit < 8
      let level = vsup*(floor(fine/2^bit) - 2*floor(fine/2^(bit+1)))
      set source = "vf$&bit"
      alter $source dc = $&level
      let bit = bit + 1
    end
  end
  let start = now + wait
  let now = start + window
  stop when time > $&now
  resume
  delete all
  echo "fit_dco: window $&coarse $&fine $&start $&now"
  let step = step + 1
end

* write the tank voltage for the edge count
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata fit_dco_tank.txt v(dco_p) v(dco_n)
* count the time steps
let steps = length(time)
print steps
echo "fit_dco: done"
quit
.endc
.end
