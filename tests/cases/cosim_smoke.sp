trim fsm through d_cosim, smoke test with an ideal amplifier

* gain crossing at code 11.3, 9 mV output offset
.param g0=2.661 gain_step=0.03 vcal=0.06 offset=0.009

vclk clk 0 pulse(0 1.8 10n 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 135n 0 135.2n 1.8)
vstart trim_start 0 pwl(0 0 335n 0 335.2n 1.8 535n 1.8 535.2n 0)

* logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.2n t_fall=0.2n

* The model path is relative to the run folder build/tests/cosim_smoke.
.model fsm d_cosim simulation="../../cosim/trim_cosim.so" delay=0.5n

ain [clk rst_n 0 trim_start 0 0 0 0 0 0 cmp]
+ [d_clk d_rst_n d_pd d_trim_start d_trim_ovr d_in4 d_in3 d_in2 d_in1 d_in0 d_cmp] to_logic
afsm [d_clk d_rst_n d_pd d_trim_start d_trim_ovr d_in4 d_in3 d_in2 d_in1 d_in0 d_cmp]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_cal_en d_cal_neg d_trim_done d_readback] fsm
aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_cal_en d_cal_neg d_trim_done d_readback]
+ [code4 code3 code2 code1 code0 half cal_en cal_neg trim_done readback] to_analog

* ideal amplifier and comparator
btrial trial 0 v = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0) + 0.5*v(half)) / 1.8
bin in 0 v = vcal * (1 - 2 * v(cal_neg) / 1.8)
bamp amp 0 v = (g0 + gain_step * v(trial)) * v(in) + offset
bcmp cmp 0 v = 0.9 + 0.9 * tanh((v(amp) - 3 * v(in)) / 100u)

.control
set num_threads=1
save clk trim_start trim_done cal_en readback code4 code3 code2 code1 code0
tran 0.5n 2.6u

* a failed meas keeps the old value
let t_clock = -1
let t_start = -1
let t_done = -1
meas tran t_clock when v(clk)=0.9 rise=1
meas tran t_start when v(trim_start)=0.9 rise=1
meas tran t_done when v(trim_done)=0.9 rise=1
meas tran readback_max max v(readback)
meas tran cal_en_end find v(cal_en) at=2.5u
meas tran done_end find v(trim_done) at=2.5u
meas tran bit4 find v(code4) at=2.5u
meas tran bit3 find v(code3) at=2.5u
meas tran bit2 find v(code2) at=2.5u
meas tran bit1 find v(code1) at=2.5u
meas tran bit0 find v(code0) at=2.5u

if t_clock lt 0 or t_start lt 0 or t_done lt 0
  echo error: no rising edge on clk or trim_start or trim_done
  quit 1
end
if readback_max gt 0.9
  echo error: trim_code differs from code
  quit 1
end
if cal_en_end gt 0.9 or done_end lt 0.9
  echo error: trim not finished at 2.5 us
  quit 1
end

let period = 50n
let clocks = floor((t_done - t_clock) / period) - floor((t_start - t_clock) / period)
let result = 16 * (bit4 gt 0.9) + 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
echo clocks = $&clocks
echo code = $&result
quit 0
.endc

.end
