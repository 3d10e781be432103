* Small d_cosim fragment for the loop bench's pin tests
.model small_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model small_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model small_logic d_cosim(delay=200p simulation="/usr/local/lib/ngspice/ivlng.so"
+ sim_args=["build/cosim/small.vvp"])
asmall_in [
+ rst_n ckr word_1
+ word_0 ] [ in_rst_n in_ckr in_word_1 in_word_0 ] small_adc
asmall [ in_rst_n in_ckr in_word_1 in_word_0 ] [ out_arm out_fine_0 ] small_logic
asmall_out [ out_arm out_fine_0 ] [
+ arm fine_0 ] small_dac
