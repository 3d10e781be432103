Oscillator and divider stand-in through a restart

* The codes sit drift_fine steps off the start codes, so DIV walks
* steadily against REF and shows whether its phase keeps to the time step.
* The loop bench copies this deck into its run folder and runs it there.
.include corner.spice
.include loop_stand_in.param
.include netlists.spice
.include stand_in.spice
.include loop_ref.sp
.include logic_arm.spice
.option method=trap xtrtol=7 klu
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}
.csparam tstep={time_step}
.csparam tstop={stop_time}

vdd vdd 0 {vdd}

* codes held
vcoarse_4 coarse_4 0 {vdd*bit(coarse, 4)}
vcoarse_3 coarse_3 0 {vdd*bit(coarse, 3)}
vcoarse_2 coarse_2 0 {vdd*bit(coarse, 2)}
vcoarse_1 coarse_1 0 {vdd*bit(coarse, 1)}
vcoarse_0 coarse_0 0 {vdd*bit(coarse, 0)}
vfine_7 fine_7 0 {vdd*bit(fine + drift_fine, 7)}
vfine_6 fine_6 0 {vdd*bit(fine + drift_fine, 6)}
vfine_5 fine_5 0 {vdd*bit(fine + drift_fine, 5)}
vfine_4 fine_4 0 {vdd*bit(fine + drift_fine, 4)}
vfine_3 fine_3 0 {vdd*bit(fine + drift_fine, 3)}
vfine_2 fine_2 0 {vdd*bit(fine + drift_fine, 2)}
vfine_1 fine_1 0 {vdd*bit(fine + drift_fine, 1)}
vfine_0 fine_0 0 {vdd*bit(fine + drift_fine, 0)}

.save v(ref) v(arm) v(div)

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop_stand_in.txt v(ref) v(arm) v(div)
.endc
.end
