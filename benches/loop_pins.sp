* Logic pins that the loop decks hold

* Pulse rst_n low so that every flop sees a reset edge. The flops of the
* watchdog and the register bus see no clock edge while rst_n is low.
vrst_n rst_n 0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0 1n 0 1.03n {vdd})

* N = 31, and TRACK from the preset codes and gain scale straight after reset
vstrap_n31 strap_n31 0 {vdd}
vpreset_en preset_en 0 {vdd}
vpreset_coarse_4 preset_coarse_4 0 {vdd*bit(coarse, 4)}
vpreset_coarse_3 preset_coarse_3 0 {vdd*bit(coarse, 3)}
vpreset_coarse_2 preset_coarse_2 0 {vdd*bit(coarse, 2)}
vpreset_coarse_1 preset_coarse_1 0 {vdd*bit(coarse, 1)}
vpreset_coarse_0 preset_coarse_0 0 {vdd*bit(coarse, 0)}
vpreset_fine_7 preset_fine_7 0 {vdd*bit(fine, 7)}
vpreset_fine_6 preset_fine_6 0 {vdd*bit(fine, 6)}
vpreset_fine_5 preset_fine_5 0 {vdd*bit(fine, 5)}
vpreset_fine_4 preset_fine_4 0 {vdd*bit(fine, 4)}
vpreset_fine_3 preset_fine_3 0 {vdd*bit(fine, 3)}
vpreset_fine_2 preset_fine_2 0 {vdd*bit(fine, 2)}
vpreset_fine_1 preset_fine_1 0 {vdd*bit(fine, 1)}
vpreset_fine_0 preset_fine_0 0 {vdd*bit(fine, 0)}
vpreset_scale_9 preset_scale_9 0 {vdd*bit(scale, 9)}
vpreset_scale_8 preset_scale_8 0 {vdd*bit(scale, 8)}
vpreset_scale_7 preset_scale_7 0 {vdd*bit(scale, 7)}
vpreset_scale_6 preset_scale_6 0 {vdd*bit(scale, 6)}
vpreset_scale_5 preset_scale_5 0 {vdd*bit(scale, 5)}
vpreset_scale_4 preset_scale_4 0 {vdd*bit(scale, 4)}
vpreset_scale_3 preset_scale_3 0 {vdd*bit(scale, 3)}
vpreset_scale_2 preset_scale_2 0 {vdd*bit(scale, 2)}
vpreset_scale_1 preset_scale_1 0 {vdd*bit(scale, 1)}
vpreset_scale_0 preset_scale_0 0 {vdd*bit(scale, 0)}

* Hold amp_ok high at the logic's pin. The amplitude loop is built later,
* and the DCO tail comes from the bias block meanwhile.
vamp_ok amp_ok 0 {vdd}

* register bus idle
vpclk pclk 0 0
vpsel psel 0 0
vpenable penable 0 0
vpwrite pwrite 0 0
vpaddr_3 paddr_3 0 0
vpaddr_2 paddr_2 0 0
vpaddr_1 paddr_1 0 0
vpaddr_0 paddr_0 0 0
vpwdata_15 pwdata_15 0 0
vpwdata_14 pwdata_14 0 0
vpwdata_13 pwdata_13 0 0
vpwdata_12 pwdata_12 0 0
vpwdata_11 pwdata_11 0 0
vpwdata_10 pwdata_10 0 0
vpwdata_9 pwdata_9 0 0
vpwdata_8 pwdata_8 0 0
vpwdata_7 pwdata_7 0 0
vpwdata_6 pwdata_6 0 0
vpwdata_5 pwdata_5 0 0
vpwdata_4 pwdata_4 0 0
vpwdata_3 pwdata_3 0 0
vpwdata_2 pwdata_2 0 0
vpwdata_1 pwdata_1 0 0
vpwdata_0 pwdata_0 0 0
