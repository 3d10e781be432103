* Oscillator and divider stand-in

* The DCO's cycle count is the nominal count plus an integrated deviation, so
* no node holds a large voltage. The codes set the frequency by the fitted law
* 1/f^2 = law_a + law_b*coarse + law_c*fine.
.subckt dco_divider coarse[4] coarse[3] coarse[2] coarse[1] coarse[0] fine[7] fine[6] fine[5] fine[4]
+ fine[3] fine[2] fine[1] fine[0] s ref arm div ring[7] ring[6] ring[5] ring[4] ring[3] ring[2] ring[1]
+ ring[0] wdclk vdd vss
+ law_a=5.752e-20 law_b=7.847e-22 law_c=5.98e-24 lead=33.5 nominal=3.875e9 edge=30p

* decode the codes
Bcoarse ncoarse vss V = 16*max(0, min(1, v(coarse[4])/v(vdd))) + 8*max(0, min(1, v(coarse[3])/v(vdd)))
+ + 4*max(0, min(1, v(coarse[2])/v(vdd))) + 2*max(0, min(1, v(coarse[1])/v(vdd))) + max(0, min(1, v(coarse[0])/v(vdd)))
Bfine nfine vss V = 128*max(0, min(1, v(fine[7])/v(vdd))) + 64*max(0, min(1, v(fine[6])/v(vdd)))
+ + 32*max(0, min(1, v(fine[5])/v(vdd))) + 16*max(0, min(1, v(fine[4])/v(vdd)))
+ + 8*max(0, min(1, v(fine[3])/v(vdd))) + 4*max(0, min(1, v(fine[2])/v(vdd)))
+ + 2*max(0, min(1, v(fine[1])/v(vdd))) + max(0, min(1, v(fine[0])/v(vdd)))
Bfrequency ghz vss V = 1e-9/sqrt({law_a} + {law_b}*v(ncoarse) + {law_c}*v(nfine))

* integrate the frequency deviation in cycles
Cdeviation deviation vss 1p
Rdeviation deviation vss 1e15
Bdeviation vss deviation I = time > 0 ? 1e-12*(v(ghz)*1e9 - {nominal}) : 0

* phase reset flop, clocked by the REF waveform, set by arm
Bref_high ref_high vss V = max(0, min(1, (v(ref) - 0.5*v(vdd))/(0.2*v(vdd)) + 0.5))
Barm_high arm_high vss V = max(0, min(1, (v(arm) - 0.5*v(vdd))/(0.2*v(vdd)) + 0.5))
Cmaster master vss 1p
Bmaster vss master I = time > 0 ? 0.1*(v(arm_high)*(1 - v(master)) - (1 - v(arm_high))*(1 - v(ref_high))*v(master)) : 0.1*(1 - v(master))
Cheld held vss 1p
Bheld vss held I = time > 0 ? 0.1*(v(arm_high)*(1 - v(held)) + (1 - v(arm_high))*v(ref_high)*(v(master) - v(held))) : 0.1*(1 - v(held))

* hold the cycle count at the release
Ccount count vss 1p
Rcount count vss 1e15
Bcount vss count I = 0.2*max(0, min(1, v(held)))*({nominal}*time + v(deviation) - v(count))

* DIV from the cycles since the release, first edge at lead cycles
Bdivide periods vss V = ({nominal}*time + v(deviation) - v(count) - {lead})/(30 + max(0, min(1, v(s)/v(vdd))))
Bdiv_raw div_raw vss V = v(periods) > -0.25 ? v(vdd)
+ *max(0, min(1, (v(periods) - floor(v(periods) + 0.25))/({edge*nominal/31}) + 0.5))
+ *max(0, min(1, (16/31 - v(periods) + floor(v(periods) + 0.25))/({edge*nominal/31}) + 0.5)) : 0
Xdiv_n1 div_mid div_raw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xdiv_p1 div_mid div_raw vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xdiv_n2 div div_mid vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
Xdiv_p2 div div_mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1

* watchdog clock, the DCO divided by 32
Bwdclk wdclk vss V = 0.5*v(vdd)*(1 + sin(2*pi*({nominal}*time + v(deviation))/32))

* ring held at its reset state, since only the band search reads it
Bring7 ring[7] vss V = v(vdd)
Bring6 ring[6] vss V = v(vdd)
Bring5 ring[5] vss V = v(vdd)
Bring4 ring[4] vss V = v(vdd)
Bring3 ring[3] vss V = v(vdd)
Bring2 ring[2] vss V = v(vdd)
Bring1 ring[1] vss V = v(vdd)
Bring0 ring[0] vss V = v(vdd)
.ends
