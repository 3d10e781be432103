* Loop logic in d_cosim

* Node names put an underscore before the bit number (word_39, fine_0),
* because XSPICE port lists reject brackets inside a name. The pins follow
* hatlo_logic_cosim: the inputs and then the outputs, each in declaration
* order with every bus MSB first. The adc_bridge has one threshold, because
* a band between in_low and in_high passes CKR through an unknown state and
* Icarus counts each edge twice.

.model logic_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p)
* The d_cosim delay stands for the clock-to-output delay of the flops. The
* image path is relative to the folder that ngspice runs in (the repository
* root), and the image is made by make cosim.
.model logic_model d_cosim(delay=200p simulation="/usr/local/lib/ngspice/ivlng.so"
+ sim_args=["build/cosim/hatlo_logic.vvp"])

* Sample the inputs
alogic_in [
+ rst_n ckr refr div ring_7 ring_6 ring_5 ring_4
+ ring_3 ring_2 ring_1 ring_0 wdclk amp_ok word_39 word_38
+ word_37 word_36 word_35 word_34 word_33 word_32 word_31 word_30
+ word_29 word_28 word_27 word_26 word_25 word_24 word_23 word_22
+ word_21 word_20 word_19 word_18 word_17 word_16 word_15 word_14
+ word_13 word_12 word_11 word_10 word_9 word_8 word_7 word_6
+ word_5 word_4 word_3 word_2 word_1 word_0 strap_n31 preset_en
+ preset_coarse_4 preset_coarse_3 preset_coarse_2 preset_coarse_1 preset_coarse_0 preset_fine_7 preset_fine_6 preset_fine_5
+ preset_fine_4 preset_fine_3 preset_fine_2 preset_fine_1 preset_fine_0
+ preset_scale_9 preset_scale_8 preset_scale_7 preset_scale_6 preset_scale_5 preset_scale_4 preset_scale_3 preset_scale_2 preset_scale_1 preset_scale_0
+ pclk psel penable
+ pwrite paddr_3 paddr_2 paddr_1 paddr_0 pwdata_15 pwdata_14 pwdata_13
+ pwdata_12 pwdata_11 pwdata_10 pwdata_9 pwdata_8 pwdata_7 pwdata_6 pwdata_5
+ pwdata_4 pwdata_3 pwdata_2 pwdata_1 pwdata_0
+ ] [
+ logic_in_rst_n logic_in_ckr logic_in_refr logic_in_div logic_in_ring_7 logic_in_ring_6 logic_in_ring_5 logic_in_ring_4
+ logic_in_ring_3 logic_in_ring_2 logic_in_ring_1 logic_in_ring_0 logic_in_wdclk logic_in_amp_ok logic_in_word_39 logic_in_word_38
+ logic_in_word_37 logic_in_word_36 logic_in_word_35 logic_in_word_34 logic_in_word_33 logic_in_word_32 logic_in_word_31 logic_in_word_30
+ logic_in_word_29 logic_in_word_28 logic_in_word_27 logic_in_word_26 logic_in_word_25 logic_in_word_24 logic_in_word_23 logic_in_word_22
+ logic_in_word_21 logic_in_word_20 logic_in_word_19 logic_in_word_18 logic_in_word_17 logic_in_word_16 logic_in_word_15 logic_in_word_14
+ logic_in_word_13 logic_in_word_12 logic_in_word_11 logic_in_word_10 logic_in_word_9 logic_in_word_8 logic_in_word_7 logic_in_word_6
+ logic_in_word_5 logic_in_word_4 logic_in_word_3 logic_in_word_2 logic_in_word_1 logic_in_word_0 logic_in_strap_n31 logic_in_preset_en
+ logic_in_preset_coarse_4 logic_in_preset_coarse_3 logic_in_preset_coarse_2 logic_in_preset_coarse_1 logic_in_preset_coarse_0 logic_in_preset_fine_7 logic_in_preset_fine_6 logic_in_preset_fine_5
+ logic_in_preset_fine_4 logic_in_preset_fine_3 logic_in_preset_fine_2 logic_in_preset_fine_1 logic_in_preset_fine_0
+ logic_in_preset_scale_9 logic_in_preset_scale_8 logic_in_preset_scale_7 logic_in_preset_scale_6 logic_in_preset_scale_5 logic_in_preset_scale_4 logic_in_preset_scale_3 logic_in_preset_scale_2 logic_in_preset_scale_1 logic_in_preset_scale_0
+ logic_in_pclk logic_in_psel logic_in_penable
+ logic_in_pwrite logic_in_paddr_3 logic_in_paddr_2 logic_in_paddr_1 logic_in_paddr_0 logic_in_pwdata_15 logic_in_pwdata_14 logic_in_pwdata_13
+ logic_in_pwdata_12 logic_in_pwdata_11 logic_in_pwdata_10 logic_in_pwdata_9 logic_in_pwdata_8 logic_in_pwdata_7 logic_in_pwdata_6 logic_in_pwdata_5
+ logic_in_pwdata_4 logic_in_pwdata_3 logic_in_pwdata_2 logic_in_pwdata_1 logic_in_pwdata_0
+ ] logic_adc

* Run the RTL
alogic [
+ logic_in_rst_n logic_in_ckr logic_in_refr logic_in_div logic_in_ring_7 logic_in_ring_6 logic_in_ring_5 logic_in_ring_4
+ logic_in_ring_3 logic_in_ring_2 logic_in_ring_1 logic_in_ring_0 logic_in_wdclk logic_in_amp_ok logic_in_word_39 logic_in_word_38
+ logic_in_word_37 logic_in_word_36 logic_in_word_35 logic_in_word_34 logic_in_word_33 logic_in_word_32 logic_in_word_31 logic_in_word_30
+ logic_in_word_29 logic_in_word_28 logic_in_word_27 logic_in_word_26 logic_in_word_25 logic_in_word_24 logic_in_word_23 logic_in_word_22
+ logic_in_word_21 logic_in_word_20 logic_in_word_19 logic_in_word_18 logic_in_word_17 logic_in_word_16 logic_in_word_15 logic_in_word_14
+ logic_in_word_13 logic_in_word_12 logic_in_word_11 logic_in_word_10 logic_in_word_9 logic_in_word_8 logic_in_word_7 logic_in_word_6
+ logic_in_word_5 logic_in_word_4 logic_in_word_3 logic_in_word_2 logic_in_word_1 logic_in_word_0 logic_in_strap_n31 logic_in_preset_en
+ logic_in_preset_coarse_4 logic_in_preset_coarse_3 logic_in_preset_coarse_2 logic_in_preset_coarse_1 logic_in_preset_coarse_0 logic_in_preset_fine_7 logic_in_preset_fine_6 logic_in_preset_fine_5
+ logic_in_preset_fine_4 logic_in_preset_fine_3 logic_in_preset_fine_2 logic_in_preset_fine_1 logic_in_preset_fine_0
+ logic_in_preset_scale_9 logic_in_preset_scale_8 logic_in_preset_scale_7 logic_in_preset_scale_6 logic_in_preset_scale_5 logic_in_preset_scale_4 logic_in_preset_scale_3 logic_in_preset_scale_2 logic_in_preset_scale_1 logic_in_preset_scale_0
+ logic_in_pclk logic_in_psel logic_in_penable
+ logic_in_pwrite logic_in_paddr_3 logic_in_paddr_2 logic_in_paddr_1 logic_in_paddr_0 logic_in_pwdata_15 logic_in_pwdata_14 logic_in_pwdata_13
+ logic_in_pwdata_12 logic_in_pwdata_11 logic_in_pwdata_10 logic_in_pwdata_9 logic_in_pwdata_8 logic_in_pwdata_7 logic_in_pwdata_6 logic_in_pwdata_5
+ logic_in_pwdata_4 logic_in_pwdata_3 logic_in_pwdata_2 logic_in_pwdata_1 logic_in_pwdata_0
+ ] [
+ logic_out_prdata_15 logic_out_prdata_14 logic_out_prdata_13 logic_out_prdata_12 logic_out_prdata_11 logic_out_prdata_10 logic_out_prdata_9 logic_out_prdata_8
+ logic_out_prdata_7 logic_out_prdata_6 logic_out_prdata_5 logic_out_prdata_4 logic_out_prdata_3 logic_out_prdata_2 logic_out_prdata_1 logic_out_prdata_0
+ logic_out_coarse_4 logic_out_coarse_3 logic_out_coarse_2 logic_out_coarse_1 logic_out_coarse_0 logic_out_fine_7 logic_out_fine_6 logic_out_fine_5
+ logic_out_fine_4 logic_out_fine_3 logic_out_fine_2 logic_out_fine_1 logic_out_fine_0 logic_out_s logic_out_arm logic_out_lock
+ logic_out_lol logic_out_lor logic_out_cal_fail logic_out_state_2 logic_out_state_1 logic_out_state_0 logic_out_gear logic_out_e_5
+ logic_out_e_4 logic_out_e_3 logic_out_e_2 logic_out_e_1 logic_out_e_0 logic_out_dither_2 logic_out_dither_1 logic_out_dither_0
+ ] logic_model

* Drive the outputs
alogic_out [
+ logic_out_prdata_15 logic_out_prdata_14 logic_out_prdata_13 logic_out_prdata_12 logic_out_prdata_11 logic_out_prdata_10 logic_out_prdata_9 logic_out_prdata_8
+ logic_out_prdata_7 logic_out_prdata_6 logic_out_prdata_5 logic_out_prdata_4 logic_out_prdata_3 logic_out_prdata_2 logic_out_prdata_1 logic_out_prdata_0
+ logic_out_coarse_4 logic_out_coarse_3 logic_out_coarse_2 logic_out_coarse_1 logic_out_coarse_0 logic_out_fine_7 logic_out_fine_6 logic_out_fine_5
+ logic_out_fine_4 logic_out_fine_3 logic_out_fine_2 logic_out_fine_1 logic_out_fine_0 logic_out_s logic_out_arm logic_out_lock
+ logic_out_lol logic_out_lor logic_out_cal_fail logic_out_state_2 logic_out_state_1 logic_out_state_0 logic_out_gear logic_out_e_5
+ logic_out_e_4 logic_out_e_3 logic_out_e_2 logic_out_e_1 logic_out_e_0 logic_out_dither_2 logic_out_dither_1 logic_out_dither_0
+ ] [
+ prdata_15 prdata_14 prdata_13 prdata_12 prdata_11 prdata_10 prdata_9 prdata_8
+ prdata_7 prdata_6 prdata_5 prdata_4 prdata_3 prdata_2 prdata_1 prdata_0
+ coarse_4 coarse_3 coarse_2 coarse_1 coarse_0 fine_7 fine_6 fine_5
+ fine_4 fine_3 fine_2 fine_1 fine_0 s arm lock
+ lol lor cal_fail state_2 state_1 state_0 gear e_5
+ e_4 e_3 e_2 e_1 e_0 dither_2 dither_1 dither_0
+ ] logic_dac
