Loop logic from reset to the divider's release, alone

* Gives the REF edge that releases the divider in the loop decks, and the
* arm and s outputs that the stand-in deck replays. The loop bench copies
* this deck into its run folder and runs it there.
.include corner.spice
.include loop_logic.param
.include logic_cosim.inc
.include loop_pins.sp
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}
.option method=trap xtrtol=7
.csparam tstep={time_step}
.csparam tstop={stop_time}

* CKR and refr a fitted delay after each REF edge, and the watchdog clock
vckr ckr 0 pulse(0 {vdd} {ref_start + ckr_delay} 50p 50p 3.95n {period})
vrefr refr 0 pulse(0 {vdd} {ref_start + refr_delay} 50p 50p 3.95n {period})
vwdclk wdclk 0 pulse(0 {vdd} 1n 50p 50p 4.1n 8.26n)

* DIV low, ring at reset and the word clear while the divider is held
vdiv div 0 0
vring_7 ring_7 0 {vdd}
vring_6 ring_6 0 {vdd}
vring_5 ring_5 0 {vdd}
vring_4 ring_4 0 {vdd}
vring_3 ring_3 0 {vdd}
vring_2 ring_2 0 {vdd}
vring_1 ring_1 0 {vdd}
vring_0 ring_0 0 {vdd}
vword_39 word_39 0 0
vword_38 word_38 0 0
vword_37 word_37 0 0
vword_36 word_36 0 0
vword_35 word_35 0 0
vword_34 word_34 0 0
vword_33 word_33 0 0
vword_32 word_32 0 0
vword_31 word_31 0 0
vword_30 word_30 0 0
vword_29 word_29 0 0
vword_28 word_28 0 0
vword_27 word_27 0 0
vword_26 word_26 0 0
vword_25 word_25 0 0
vword_24 word_24 0 0
vword_23 word_23 0 0
vword_22 word_22 0 0
vword_21 word_21 0 0
vword_20 word_20 0 0
vword_19 word_19 0 0
vword_18 word_18 0 0
vword_17 word_17 0 0
vword_16 word_16 0 0
vword_15 word_15 0 0
vword_14 word_14 0 0
vword_13 word_13 0 0
vword_12 word_12 0 0
vword_11 word_11 0 0
vword_10 word_10 0 0
vword_9 word_9 0 0
vword_8 word_8 0 0
vword_7 word_7 0 0
vword_6 word_6 0 0
vword_5 word_5 0 0
vword_4 word_4 0 0
vword_3 word_3 0 0
vword_2 word_2 0 0
vword_1 word_1 0 0
vword_0 word_0 0 0

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop_logic.txt v(arm) v(s) v(coarse_4) v(coarse_3) v(coarse_2) v(coarse_1) v(coarse_0) v(fine_7) v(fine_6) v(fine_5) v(fine_4) v(fine_3) v(fine_2) v(fine_1) v(fine_0)
.endc
.end
