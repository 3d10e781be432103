DCO start codes, three fine codes in one band on the loop's front

* The first code holds for first seconds, so a long first segment lets the
* DCO's bias settle. The run keeps the waveforms from save_from on, of the
* nodes that state_save.spice names. The loop bench copies this deck into its
* run folder and runs it there.
.include corner.spice
.include loop_codes.param
.include netlists.spice
.include front.spice
.include loop_ref.sp
.include state_save.spice
.option method=trap xtrtol=7
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}
.csparam tstep={time_step}
.csparam tstop={first + 2*segment}
.csparam tsave={save_from}

vdd vdd 0 {vdd}

* divider held, N = 31
varm arm 0 {vdd}
vs s 0 {vdd}

* Hold the coarse code for the whole run. A coarse bank settles over
* nanoseconds after a switch, while the fine bank follows at once.
* fine codes of the three segments, each switched 20 ps after the last ends
vcoarse_4 coarse_4 0 {vdd*bit(coarse, 4)}
vcoarse_3 coarse_3 0 {vdd*bit(coarse, 3)}
vcoarse_2 coarse_2 0 {vdd*bit(coarse, 2)}
vcoarse_1 coarse_1 0 {vdd*bit(coarse, 1)}
vcoarse_0 coarse_0 0 {vdd*bit(coarse, 0)}
vfine_7 fine_7 0 pwl(0 {vdd*bit(fine_a, 7)} {first} {vdd*bit(fine_a, 7)} {first+20p} {vdd*bit(fine_b, 7)} {first+segment} {vdd*bit(fine_b, 7)} {first+segment+20p} {vdd*bit(fine_c, 7)})
vfine_6 fine_6 0 pwl(0 {vdd*bit(fine_a, 6)} {first} {vdd*bit(fine_a, 6)} {first+20p} {vdd*bit(fine_b, 6)} {first+segment} {vdd*bit(fine_b, 6)} {first+segment+20p} {vdd*bit(fine_c, 6)})
vfine_5 fine_5 0 pwl(0 {vdd*bit(fine_a, 5)} {first} {vdd*bit(fine_a, 5)} {first+20p} {vdd*bit(fine_b, 5)} {first+segment} {vdd*bit(fine_b, 5)} {first+segment+20p} {vdd*bit(fine_c, 5)})
vfine_4 fine_4 0 pwl(0 {vdd*bit(fine_a, 4)} {first} {vdd*bit(fine_a, 4)} {first+20p} {vdd*bit(fine_b, 4)} {first+segment} {vdd*bit(fine_b, 4)} {first+segment+20p} {vdd*bit(fine_c, 4)})
vfine_3 fine_3 0 pwl(0 {vdd*bit(fine_a, 3)} {first} {vdd*bit(fine_a, 3)} {first+20p} {vdd*bit(fine_b, 3)} {first+segment} {vdd*bit(fine_b, 3)} {first+segment+20p} {vdd*bit(fine_c, 3)})
vfine_2 fine_2 0 pwl(0 {vdd*bit(fine_a, 2)} {first} {vdd*bit(fine_a, 2)} {first+20p} {vdd*bit(fine_b, 2)} {first+segment} {vdd*bit(fine_b, 2)} {first+segment+20p} {vdd*bit(fine_c, 2)})
vfine_1 fine_1 0 pwl(0 {vdd*bit(fine_a, 1)} {first} {vdd*bit(fine_a, 1)} {first+20p} {vdd*bit(fine_b, 1)} {first+segment} {vdd*bit(fine_b, 1)} {first+segment+20p} {vdd*bit(fine_c, 1)})
vfine_0 fine_0 0 pwl(0 {vdd*bit(fine_a, 0)} {first} {vdd*bit(fine_a, 0)} {first+20p} {vdd*bit(fine_b, 0)} {first+segment} {vdd*bit(fine_b, 0)} {first+segment+20p} {vdd*bit(fine_c, 0)})

* unbalance the tank so the DCO starts at once
.ic v(dco_p)={vdd+0.15} v(dco_n)={vdd-0.15}

.control
set num_threads=1
tran $&tstep $&tstop $&tsave $&tstep
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop_codes.txt all
.endc
.end
