Divider restart on the loop's front, transistors

* The arm and code outputs replay the logic's own run up to the release,
* so the DCO's phase at the releasing REF edge is the loop deck's. The loop
* bench copies this deck into its run folder and runs it there.
.include corner.spice
.include loop_restart.param
.include netlists.spice
.include front.spice
.include loop_ref.sp
.include logic_arm.spice
.include logic_codes.spice
.option method=trap xtrtol=7
.csparam tstep={time_step}
.csparam tstop={stop_time}

vdd vdd 0 {vdd}

* start the bias and DCO nodes where they run, and unbalance the tank
.include dco_state.spice
.ic v(dco_p)={vdd+0.15} v(dco_n)={vdd-0.15}

.save v(ref) v(arm) v(div) v(dco_p) v(dco_n)

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop_restart.txt v(ref) v(arm) v(div) v(dco_p) v(dco_n)
.endc
.end
