* Divider stand-in

* A one-hot ring of 31 flops counts DCO cycles. Reset parks the token in the
* last stage, so DIV rises on the first DCO edge after release. The release
* flop's delay stands for the whole release path, so a fit can move the first
* DIV edge without touching the count.
.subckt divider_model clkp clkn s ref arm div ib vdd vss flop_delay=20p release_delay=20p

* Input bridges
Bclock clock vss V = v(clkp) - v(clkn)
Aclock [clock] [clock_d] divider_clock_bridge
Alogic [s ref arm vss] [s_d ref_d arm_d zero_d] divider_logic_bridge
.model divider_clock_bridge adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model divider_logic_bridge adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)

* Phase reset flop
Arelease zero_d ref_d arm_d NULL rst_d rst_n_d divider_release_flop

* Token ring
Ainv s_d s_n_d divider_gate_inv
Askip [q_29 s_n_d] skip_d divider_gate_and
Ahead [q_30 skip_d] d_0 divider_gate_or
Alast [q_29 s_d] d_30 divider_gate_and
A0 d_0 clock_d NULL rst_d q_0 nq_0 divider_flop
A1 q_0 clock_d NULL rst_d q_1 nq_1 divider_flop
A2 q_1 clock_d NULL rst_d q_2 nq_2 divider_flop
A3 q_2 clock_d NULL rst_d q_3 nq_3 divider_flop
A4 q_3 clock_d NULL rst_d q_4 nq_4 divider_flop
A5 q_4 clock_d NULL rst_d q_5 nq_5 divider_flop
A6 q_5 clock_d NULL rst_d q_6 nq_6 divider_flop
A7 q_6 clock_d NULL rst_d q_7 nq_7 divider_flop
A8 q_7 clock_d NULL rst_d q_8 nq_8 divider_flop
A9 q_8 clock_d NULL rst_d q_9 nq_9 divider_flop
A10 q_9 clock_d NULL rst_d q_10 nq_10 divider_flop
A11 q_10 clock_d NULL rst_d q_11 nq_11 divider_flop
A12 q_11 clock_d NULL rst_d q_12 nq_12 divider_flop
A13 q_12 clock_d NULL rst_d q_13 nq_13 divider_flop
A14 q_13 clock_d NULL rst_d q_14 nq_14 divider_flop
A15 q_14 clock_d NULL rst_d q_15 nq_15 divider_flop
A16 q_15 clock_d NULL rst_d q_16 nq_16 divider_flop
A17 q_16 clock_d NULL rst_d q_17 nq_17 divider_flop
A18 q_17 clock_d NULL rst_d q_18 nq_18 divider_flop
A19 q_18 clock_d NULL rst_d q_19 nq_19 divider_flop
A20 q_19 clock_d NULL rst_d q_20 nq_20 divider_flop
A21 q_20 clock_d NULL rst_d q_21 nq_21 divider_flop
A22 q_21 clock_d NULL rst_d q_22 nq_22 divider_flop
A23 q_22 clock_d NULL rst_d q_23 nq_23 divider_flop
A24 q_23 clock_d NULL rst_d q_24 nq_24 divider_flop
A25 q_24 clock_d NULL rst_d q_25 nq_25 divider_flop
A26 q_25 clock_d NULL rst_d q_26 nq_26 divider_flop
A27 q_26 clock_d NULL rst_d q_27 nq_27 divider_flop
A28 q_27 clock_d NULL rst_d q_28 nq_28 divider_flop
A29 q_28 clock_d NULL rst_d q_29 nq_29 divider_flop
A30 d_30 clock_d rst_d NULL q_30 nq_30 divider_flop
Aout [q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14] div_d divider_gate_or
Adac [div_d] [div] divider_output_bridge
.model divider_flop d_dff(clk_delay={flop_delay} set_delay={flop_delay} reset_delay={flop_delay} ic=0 rise_delay=1p fall_delay=1p)
.model divider_release_flop d_dff(clk_delay={release_delay} set_delay={flop_delay} reset_delay={flop_delay} ic=0 rise_delay=1p fall_delay=1p)
.model divider_gate_inv d_inverter(rise_delay=1p fall_delay=1p)
.model divider_gate_and d_and(rise_delay=1p fall_delay=1p)
.model divider_gate_or d_or(rise_delay=5p fall_delay=5p)
.model divider_output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends
