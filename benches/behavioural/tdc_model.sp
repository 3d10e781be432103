* TDC stand-in

* Two flops mark the DIV edge and the replica-delayed REF edge, and an ideal
* integrator holds their time difference in ps, clamped at 500, until the
* clear pulse.
.subckt tdc_model ref div t[39] t[38] t[37] t[36] t[35] t[34] t[33] t[32] t[31] t[30] t[29] t[28] t[27] t[26] t[25] t[24] t[23] t[22] t[21] t[20] t[19] t[18] t[17] t[16] t[15] t[14] t[13] t[12] t[11] t[10] t[9] t[8] t[7] t[6] t[5] t[4] t[3] t[2] t[1] t[0] vdd vss step=11 replica_delay=190p

* Input bridges
Ain [ref div vss] [ref_d div_d zero_d] tdc_input_bridge
.model tdc_input_bridge adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)

* Replica delay and clear pulse
Areplica ref_d ref_late tdc_replica
.model tdc_replica d_buffer(rise_delay={replica_delay} fall_delay={replica_delay})
Aclear_start ref_d clear_start tdc_clear_start
Aclear_stop ref_d clear_stop tdc_clear_stop
.model tdc_clear_start d_buffer(rise_delay={replica_delay+3n} fall_delay={replica_delay+3n})
.model tdc_clear_stop d_buffer(rise_delay={replica_delay+3.5n} fall_delay={replica_delay+3.5n})
Aclear [clear_start ~clear_stop] clear tdc_and
.model tdc_and d_and(rise_delay=1p fall_delay=1p)

* Edge flops
Adiv ~zero_d div_d NULL clear div_seen div_seen_n tdc_flop
Aref ~zero_d ref_late NULL clear ref_seen ref_seen_n tdc_flop
.model tdc_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p)
Aout [div_seen ref_seen clear] [div_a ref_a clear_a] tdc_level
.model tdc_level dac_bridge(out_low=0 out_high=1 t_rise=2p t_fall=2p)

* Time difference in ps
Ctime ps vss 1p
Rtime ps vss 1e12
Btime vss ps I = 1p*((v(div_a) - v(ref_a))*1e12*u(500 - v(ps)*(v(div_a) - v(ref_a))) - v(clear_a)*v(ps)*2e10)

* Thermometer code
Bt0 t[0] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (0 - 19.5)*{step})))
Bt1 t[1] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (1 - 19.5)*{step})))
Bt2 t[2] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (2 - 19.5)*{step})))
Bt3 t[3] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (3 - 19.5)*{step})))
Bt4 t[4] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (4 - 19.5)*{step})))
Bt5 t[5] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (5 - 19.5)*{step})))
Bt6 t[6] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (6 - 19.5)*{step})))
Bt7 t[7] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (7 - 19.5)*{step})))
Bt8 t[8] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (8 - 19.5)*{step})))
Bt9 t[9] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (9 - 19.5)*{step})))
Bt10 t[10] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (10 - 19.5)*{step})))
Bt11 t[11] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (11 - 19.5)*{step})))
Bt12 t[12] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (12 - 19.5)*{step})))
Bt13 t[13] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (13 - 19.5)*{step})))
Bt14 t[14] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (14 - 19.5)*{step})))
Bt15 t[15] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (15 - 19.5)*{step})))
Bt16 t[16] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (16 - 19.5)*{step})))
Bt17 t[17] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (17 - 19.5)*{step})))
Bt18 t[18] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (18 - 19.5)*{step})))
Bt19 t[19] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (19 - 19.5)*{step})))
Bt20 t[20] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (20 - 19.5)*{step})))
Bt21 t[21] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (21 - 19.5)*{step})))
Bt22 t[22] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (22 - 19.5)*{step})))
Bt23 t[23] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (23 - 19.5)*{step})))
Bt24 t[24] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (24 - 19.5)*{step})))
Bt25 t[25] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (25 - 19.5)*{step})))
Bt26 t[26] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (26 - 19.5)*{step})))
Bt27 t[27] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (27 - 19.5)*{step})))
Bt28 t[28] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (28 - 19.5)*{step})))
Bt29 t[29] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (29 - 19.5)*{step})))
Bt30 t[30] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (30 - 19.5)*{step})))
Bt31 t[31] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (31 - 19.5)*{step})))
Bt32 t[32] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (32 - 19.5)*{step})))
Bt33 t[33] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (33 - 19.5)*{step})))
Bt34 t[34] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (34 - 19.5)*{step})))
Bt35 t[35] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (35 - 19.5)*{step})))
Bt36 t[36] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (36 - 19.5)*{step})))
Bt37 t[37] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (37 - 19.5)*{step})))
Bt38 t[38] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (38 - 19.5)*{step})))
Bt39 t[39] vss V = v(vdd)*0.5*(1 + tanh(2*(v(ps) - (39 - 19.5)*{step})))
.ends
