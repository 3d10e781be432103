Closed loop at N = 31, settling run

* The DCO and the divider are a stand-in fitted at this corner in the same
* bench. The bias, TDC and retime run on transistors and the logic as RTL.
* The loop bench copies this deck into its run folder and runs it there.
.include corner.spice
.include loop_settle.param
.include netlists.spice
.include settle.spice
.include logic_cosim.inc
.include loop_pins.sp
.include loop_ref.sp
.option method=trap xtrtol=7 klu
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}
.csparam tstep={time_step}
.csparam tstop={stop_time}
.csparam supply={vdd}

vdd vdd 0 {vdd}

* keep the vectors that the bench reads
.save v(ref) v(div) v(ckr) v(coarse_4) v(coarse_3) v(coarse_2) v(coarse_1) v(coarse_0) v(fine_7) v(fine_6)
+ v(fine_5) v(fine_4) v(fine_3) v(fine_2) v(fine_1) v(fine_0) v(arm) v(gear) v(lock) v(state_2)
+ v(state_1) v(state_0) v(e_5) v(e_4) v(e_3) v(e_2) v(e_1) v(e_0) v(word_39) v(word_38)
+ v(word_37) v(word_36) v(word_35) v(word_34) v(word_33) v(word_32) v(word_31) v(word_30) v(word_29) v(word_28)
+ v(word_27) v(word_26) v(word_25) v(word_24) v(word_23) v(word_22) v(word_21) v(word_20) v(word_19) v(word_18)
+ v(word_17) v(word_16) v(word_15) v(word_14) v(word_13) v(word_12) v(word_11) v(word_10) v(word_9) v(word_8)
+ v(word_7) v(word_6) v(word_5) v(word_4) v(word_3) v(word_2) v(word_1) v(word_0)

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
* pack the captured word into two 20-bit numbers
let high = supply/2
let word_upper = (v(word_39) gt high)*524288 + (v(word_38) gt high)*262144 + (v(word_37) gt high)*131072 + (v(word_36) gt high)*65536 + (v(word_35) gt high)*32768
let word_upper = word_upper + (v(word_34) gt high)*16384 + (v(word_33) gt high)*8192 + (v(word_32) gt high)*4096 + (v(word_31) gt high)*2048 + (v(word_30) gt high)*1024
let word_upper = word_upper + (v(word_29) gt high)*512 + (v(word_28) gt high)*256 + (v(word_27) gt high)*128 + (v(word_26) gt high)*64 + (v(word_25) gt high)*32
let word_upper = word_upper + (v(word_24) gt high)*16 + (v(word_23) gt high)*8 + (v(word_22) gt high)*4 + (v(word_21) gt high)*2 + (v(word_20) gt high)*1
let word_lower = (v(word_19) gt high)*524288 + (v(word_18) gt high)*262144 + (v(word_17) gt high)*131072 + (v(word_16) gt high)*65536 + (v(word_15) gt high)*32768
let word_lower = word_lower + (v(word_14) gt high)*16384 + (v(word_13) gt high)*8192 + (v(word_12) gt high)*4096 + (v(word_11) gt high)*2048 + (v(word_10) gt high)*1024
let word_lower = word_lower + (v(word_9) gt high)*512 + (v(word_8) gt high)*256 + (v(word_7) gt high)*128 + (v(word_6) gt high)*64 + (v(word_5) gt high)*32
let word_lower = word_lower + (v(word_4) gt high)*16 + (v(word_3) gt high)*8 + (v(word_2) gt high)*4 + (v(word_1) gt high)*2 + (v(word_0) gt high)*1
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop_settle.txt v(ref) v(div) v(ckr) v(coarse_4) v(coarse_3) v(coarse_2) v(coarse_1) v(coarse_0) v(fine_7) v(fine_6) v(fine_5) v(fine_4) v(fine_3) v(fine_2) v(fine_1) v(fine_0) v(arm) v(gear) v(lock) v(state_2) v(state_1) v(state_0) v(e_5) v(e_4) v(e_3) v(e_2) v(e_1) v(e_0) word_upper word_lower
.endc
.end
