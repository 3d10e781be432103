* TDC stand-in

* Two flops mark the DIV edge and the replica-delayed REF edge, and an ideal
* integrator holds their time difference in ps while REF is high. Both are
* cleared while REF is low, so a DIV edge ahead of REF itself reads as late.
.subckt tdc_model ref div t[39] t[38] t[37] t[36] t[35] t[34] t[33] t[32] t[31] t[30] t[29] t[28] t[27] t[26] t[25] t[24] t[23] t[22] t[21] t[20] t[19] t[18] t[17] t[16] t[15] t[14] t[13] t[12] t[11] t[10] t[9] t[8] t[7] t[6] t[5] t[4] t[3] t[2] t[1] t[0] vdd vss step=11 replica_delay=190p

* Input bridges
Ain [ref div vss] [ref_d div_d zero_d] tdc_input_bridge
.model tdc_input_bridge adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)

* Replica delay
Areplica ref_d ref_late tdc_replica
.model tdc_replica d_buffer(rise_delay={replica_delay} fall_delay={replica_delay})

* Edge flops, held clear while REF is low
Adiv ~zero_d div_d NULL ~ref_d div_seen div_seen_n tdc_flop
Aref ~zero_d ref_late NULL ~ref_d ref_seen ref_seen_n tdc_flop
.model tdc_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p)
Aout [div_seen ref_seen] [div_a ref_a] tdc_level
.model tdc_level dac_bridge(out_low=0 out_high=1 t_rise=2p t_fall=2p)

* Time difference in ps
Ctime ps vss 1p
Rtime ps vss 1e12
Btime vss ps I = 1p*((v(div_a) - v(ref_a))*1e12 - (1 - v(ref)/v(vdd))*v(ps)*2e10)

* Thermometer code through bridges, so the clear ramp meets no stiff comparator
Bd0 d0 vss V = v(ps) - (0 - 19.5)*{step}
Bd1 d1 vss V = v(ps) - (1 - 19.5)*{step}
Bd2 d2 vss V = v(ps) - (2 - 19.5)*{step}
Bd3 d3 vss V = v(ps) - (3 - 19.5)*{step}
Bd4 d4 vss V = v(ps) - (4 - 19.5)*{step}
Bd5 d5 vss V = v(ps) - (5 - 19.5)*{step}
Bd6 d6 vss V = v(ps) - (6 - 19.5)*{step}
Bd7 d7 vss V = v(ps) - (7 - 19.5)*{step}
Bd8 d8 vss V = v(ps) - (8 - 19.5)*{step}
Bd9 d9 vss V = v(ps) - (9 - 19.5)*{step}
Bd10 d10 vss V = v(ps) - (10 - 19.5)*{step}
Bd11 d11 vss V = v(ps) - (11 - 19.5)*{step}
Bd12 d12 vss V = v(ps) - (12 - 19.5)*{step}
Bd13 d13 vss V = v(ps) - (13 - 19.5)*{step}
Bd14 d14 vss V = v(ps) - (14 - 19.5)*{step}
Bd15 d15 vss V = v(ps) - (15 - 19.5)*{step}
Bd16 d16 vss V = v(ps) - (16 - 19.5)*{step}
Bd17 d17 vss V = v(ps) - (17 - 19.5)*{step}
Bd18 d18 vss V = v(ps) - (18 - 19.5)*{step}
Bd19 d19 vss V = v(ps) - (19 - 19.5)*{step}
Bd20 d20 vss V = v(ps) - (20 - 19.5)*{step}
Bd21 d21 vss V = v(ps) - (21 - 19.5)*{step}
Bd22 d22 vss V = v(ps) - (22 - 19.5)*{step}
Bd23 d23 vss V = v(ps) - (23 - 19.5)*{step}
Bd24 d24 vss V = v(ps) - (24 - 19.5)*{step}
Bd25 d25 vss V = v(ps) - (25 - 19.5)*{step}
Bd26 d26 vss V = v(ps) - (26 - 19.5)*{step}
Bd27 d27 vss V = v(ps) - (27 - 19.5)*{step}
Bd28 d28 vss V = v(ps) - (28 - 19.5)*{step}
Bd29 d29 vss V = v(ps) - (29 - 19.5)*{step}
Bd30 d30 vss V = v(ps) - (30 - 19.5)*{step}
Bd31 d31 vss V = v(ps) - (31 - 19.5)*{step}
Bd32 d32 vss V = v(ps) - (32 - 19.5)*{step}
Bd33 d33 vss V = v(ps) - (33 - 19.5)*{step}
Bd34 d34 vss V = v(ps) - (34 - 19.5)*{step}
Bd35 d35 vss V = v(ps) - (35 - 19.5)*{step}
Bd36 d36 vss V = v(ps) - (36 - 19.5)*{step}
Bd37 d37 vss V = v(ps) - (37 - 19.5)*{step}
Bd38 d38 vss V = v(ps) - (38 - 19.5)*{step}
Bd39 d39 vss V = v(ps) - (39 - 19.5)*{step}
Acompare [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39] tdc_compare
.model tdc_compare adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
Aout_t [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39] [tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 tq16 tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25 tq26 tq27 tq28 tq29 tq30 tq31 tq32 tq33 tq34 tq35 tq36 tq37 tq38 tq39] tdc_output
.model tdc_output dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
Bt0 t[0] vss V = v(tq0)
Bt1 t[1] vss V = v(tq1)
Bt2 t[2] vss V = v(tq2)
Bt3 t[3] vss V = v(tq3)
Bt4 t[4] vss V = v(tq4)
Bt5 t[5] vss V = v(tq5)
Bt6 t[6] vss V = v(tq6)
Bt7 t[7] vss V = v(tq7)
Bt8 t[8] vss V = v(tq8)
Bt9 t[9] vss V = v(tq9)
Bt10 t[10] vss V = v(tq10)
Bt11 t[11] vss V = v(tq11)
Bt12 t[12] vss V = v(tq12)
Bt13 t[13] vss V = v(tq13)
Bt14 t[14] vss V = v(tq14)
Bt15 t[15] vss V = v(tq15)
Bt16 t[16] vss V = v(tq16)
Bt17 t[17] vss V = v(tq17)
Bt18 t[18] vss V = v(tq18)
Bt19 t[19] vss V = v(tq19)
Bt20 t[20] vss V = v(tq20)
Bt21 t[21] vss V = v(tq21)
Bt22 t[22] vss V = v(tq22)
Bt23 t[23] vss V = v(tq23)
Bt24 t[24] vss V = v(tq24)
Bt25 t[25] vss V = v(tq25)
Bt26 t[26] vss V = v(tq26)
Bt27 t[27] vss V = v(tq27)
Bt28 t[28] vss V = v(tq28)
Bt29 t[29] vss V = v(tq29)
Bt30 t[30] vss V = v(tq30)
Bt31 t[31] vss V = v(tq31)
Bt32 t[32] vss V = v(tq32)
Bt33 t[33] vss V = v(tq33)
Bt34 t[34] vss V = v(tq34)
Bt35 t[35] vss V = v(tq35)
Bt36 t[36] vss V = v(tq36)
Bt37 t[37] vss V = v(tq37)
Bt38 t[38] vss V = v(tq38)
Bt39 t[39] vss V = v(tq39)
.ends
