* trim fsm on the macro's pins
* The including deck defines the d_cosim model trim_cosim, because d_cosim
* reads the library path from the run folder and needs it absolute.

.model trim_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=0.1n fall_delay=0.1n
.model trim_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.1n t_fall=0.1n

* trim_ovr and trim_in held low
atrim_in [clk rst_n pd trim_start 0 0 0 0 0 0 cmp]
+ [d_clk d_rst_n d_pd d_trim_start d_trim_ovr d_in4 d_in3 d_in2 d_in1 d_in0 d_cmp]
+ trim_to_logic

atrim [d_clk d_rst_n d_pd d_trim_start d_trim_ovr d_in4 d_in3 d_in2 d_in1 d_in0 d_cmp]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_ch d_cal_en d_cal_neg d_trim_done d_readback]
+ trim_cosim

atrim_out [d_c4 d_c3 d_c2 d_c1 d_c0 d_ch d_cal_en d_cal_neg d_trim_done d_readback]
+ [c4 c3 c2 c1 c0 ch cal_en cal_neg trim_done readback]
+ trim_to_analog
