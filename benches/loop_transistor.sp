Closed loop at N = 31 on transistors

* Every block runs on transistors and the logic as RTL through d_cosim. The
* loop bench writes loop_transistor.param and dco_state.spice beside this
* deck and runs it in its run folder. It halts the run 2 ns after the
* divider's release, moves the later REF edges so that the first DIV edge
* lands 55 ps after the TDC's middle-code point, and resumes. It then writes
* the shift it applied as ref_shift, so a batch run of the deck repeats its
* run but for the time points that the halt added.
.include corner.spice
.include loop_transistor.param
.include netlists.spice
.include logic_cosim.inc
.include loop_pins.sp
.include loop_ref.sp
.option method=trap xtrtol=7 klu
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}
.csparam tstep={time_step}
.csparam tstop={stop_time}
.csparam supply={vdd}

* the PLL's supply, apart from REF's
vdd vdd 0 {vdd}

* place the whole PLL
xpll ref coarse_4 coarse_3 coarse_2 coarse_1 coarse_0 fine_7 fine_6 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+ s arm dither_2 dither_1 dither_0 ckr word_39 word_38 word_37 word_36 word_35 word_34 word_33 word_32 word_31 word_30 word_29 word_28 word_27
+ word_26 word_25 word_24 word_23 word_22 word_21 word_20 word_19 word_18 word_17 word_16 word_15 word_14 word_13 word_12
+ word_11 word_10 word_9 word_8 word_7 word_6 word_5 word_4 word_3 word_2 word_1 word_0 div ring_7 ring_6 ring_5 ring_4
+ ring_3 ring_2 ring_1 ring_0 refr wdclk clk_fabric dco_p dco_n vdd 0 pll

* start the bias and DCO nodes where they run, and kick the tank with 30 fC
* An unbalanced tank in .ic moves the operating point of the buffer and
* divider nodes, whose delay then settles over about 19 ns of the run.
.include dco_state.spice
* the loop bench writes a guess for the TDC stages' sense amplifiers, which rest on leakage at the start
.include tdc_nodeset.spice
ikick dco_p dco_n pulse(0 1m 20p 10p 10p 30p 1)

* keep the vectors that the bench reads
.save v(ref) v(div) v(ckr) v(dco_p) v(dco_n) v(vdd) i(vdd) v(coarse_4) v(coarse_3) v(coarse_2)
+ v(coarse_1) v(coarse_0) v(fine_7) v(fine_6) v(fine_5) v(fine_4) v(fine_3) v(fine_2) v(fine_1) v(fine_0)
+ v(arm) v(gear) v(lock) v(state_2) v(state_1) v(state_0) v(e_5) v(e_4) v(e_3) v(e_2)
+ v(e_1) v(e_0) v(word_39) v(word_38) v(word_37) v(word_36) v(word_35) v(word_34) v(word_33) v(word_32)
+ v(word_31) v(word_30) v(word_29) v(word_28) v(word_27) v(word_26) v(word_25) v(word_24) v(word_23) v(word_22)
+ v(word_21) v(word_20) v(word_19) v(word_18) v(word_17) v(word_16) v(word_15) v(word_14) v(word_13) v(word_12)
+ v(word_11) v(word_10) v(word_9) v(word_8) v(word_7) v(word_6) v(word_5) v(word_4) v(word_3) v(word_2)
+ v(word_1) v(word_0) v(dither_2) v(dither_1) v(dither_0) v(xpll.x6.psc_p) v(xpll.x6.psc_n)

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
wrdata loop_transistor.txt v(ref) v(div) v(ckr) v(dco_p) v(dco_n) v(vdd) i(vdd) v(coarse_4) v(coarse_3) v(coarse_2) v(coarse_1) v(coarse_0) v(fine_7) v(fine_6) v(fine_5) v(fine_4) v(fine_3) v(fine_2) v(fine_1) v(fine_0) v(arm) v(gear) v(lock) v(state_2) v(state_1) v(state_0) v(e_5) v(e_4) v(e_3) v(e_2) v(e_1) v(e_0) v(dither_2) v(dither_1) v(dither_0) word_upper word_lower
.endc
.end
