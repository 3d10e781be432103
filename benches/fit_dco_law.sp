DCO law fit, two tanks at two coarse codes
* Both tanks take fine 0 and then fine 255. The windows fall while the bias
* still settles from the start, which is close enough to pick the bands near
* the targets. fit_corner.spice includes the corner header and
* fit_blocks.spice the block netlists.
.include fit_corner.spice
.include fit_blocks.spice
.include fit_tank.inc
.param coarse_a=8
.param coarse_b=24
.param law_start=8n
.param fine_settle=2n
.param window=2.5n
.option method=trap
.csparam vsup={vdd}
.csparam coarse_a={coarse_a}
.csparam coarse_b={coarse_b}
.csparam law_start={law_start}
.csparam fine_settle={fine_settle}
.csparam window={window}

* power the tanks
Vdd vdd 0 {vdd}

* hold each tank's coarse code, and fine 0 for both
Vca4 ca4 0 {vdd*(floor(coarse_a/16) - 2*floor(coarse_a/32))}
Vca3 ca3 0 {vdd*(floor(coarse_a/8) - 2*floor(coarse_a/16))}
Vca2 ca2 0 {vdd*(floor(coarse_a/4) - 2*floor(coarse_a/8))}
Vca1 ca1 0 {vdd*(floor(coarse_a/2) - 2*floor(coarse_a/4))}
Vca0 ca0 0 {vdd*(floor(coarse_a/1) - 2*floor(coarse_a/2))}
Vcb4 cb4 0 {vdd*(floor(coarse_b/16) - 2*floor(coarse_b/32))}
Vcb3 cb3 0 {vdd*(floor(coarse_b/8) - 2*floor(coarse_b/16))}
Vcb2 cb2 0 {vdd*(floor(coarse_b/4) - 2*floor(coarse_b/8))}
Vcb1 cb1 0 {vdd*(floor(coarse_b/2) - 2*floor(coarse_b/4))}
Vcb0 cb0 0 {vdd*(floor(coarse_b/1) - 2*floor(coarse_b/2))}
Vf7 f7 0 0
Vf6 f6 0 0
Vf5 f5 0 0
Vf4 f4 0 0
Vf3 f3 0 0
Vf2 f2 0 0
Vf1 f1 0 0
Vf0 f0 0 0

* build two tanks with their loads
Xa a_p a_n ca4 ca3 ca2 ca1 ca0 f7 f6 f5 f4 f3 f2 f1 f0 vdd fit_tank
Xb b_p b_n cb4 cb3 cb2 cb1 cb0 f7 f6 f5 f4 f3 f2 f1 f0 vdd fit_tank

* start each tank with a 40 fC kick
Ikick_a a_p a_n pulse(0 1m 20p 10p 10p 30p 1)
Ikick_b b_p b_n pulse(0 1m 20p 10p 10p 30p 1)

.control
set num_threads=1
save v(a_p) v(a_n) v(b_p) v(b_n)

* measure fine 0, then fine 255, in both tanks
let start = law_start
let now = start + window
stop when time > $&now
tran 5p 2u 0 5p
delete all
echo "fit_dco: window $&coarse_a 0 $&start $&now a"
echo "fit_dco: window $&coarse_b 0 $&start $&now b"
let bit = 0
while bit < 8
  set source = "vf$&bit"
  alter $source dc = $&vsup
  let bit = bit + 1
end
let start = now + fine_settle
let now = start + window
stop when time > $&now
resume
delete all
echo "fit_dco: window $&coarse_a 255 $&start $&now a"
echo "fit_dco: window $&coarse_b 255 $&start $&now b"

* write both tank voltages for the edge count
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata fit_dco_tank.txt v(a_p) v(a_n) v(b_p) v(b_n)
* count the time steps
let steps = length(time)
print steps
echo "fit_dco: done"
quit
.endc
.end
