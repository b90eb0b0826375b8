nastrel whole circuit at the middle trim code, +35 mV then -35 mV
.include spice/nastrel.spice
.param code=16 half=0 calen=0 calneg=0 vcal=60m
.include bench/controls.spice
.include bench/harness.spice

* two cycles a polarity
vres res 0 pwl(0 35m 100n 35m 100.2n -35m)

.control
set num_threads=1
save v(out_p) v(out_n) v(xdut.amp) v(in_p) v(in_n) v(clk) v(xdut.rst) v(xdut.shc) v(xdut.sh) v(xdut.stop_b) v(xdut.ramp_p) v(xdut.ramp_n) v(xdut.start_b) v(xdut.thr)
tran 0.1n 201n 0 0.5n

* held outputs as the next stage takes them, just before its switch opens
let od = v(out_p) - v(out_n)
let oc = (v(out_p) + v(out_n))/2
let id = v(in_p) - v(in_n)
meas tran out_pos find od at=100.9n
meas tran out_neg find od at=200.9n
meas tran out_cm find oc at=200.9n
meas tran in_pos find id at=75n
meas tran in_neg find id at=175n
meas tran start when v(xdut.amp)=0.9 rise=4
meas tran stop when v(xdut.amp)=0.9 fall=4
let gain = (out_pos - out_neg)/(in_pos - in_neg)
let window_ns = (stop - start)*1e9
let out_pos_mv = out_pos*1e3
let out_neg_mv = out_neg*1e3
print gain window_ns out_pos_mv out_neg_mv out_cm

* waveforms for doc/waveforms.tcl
wrdata waves.txt v(clk) v(xdut.rst) v(xdut.shc) v(xdut.amp) v(xdut.stop_b) v(out_p) v(out_n) v(xdut.ramp_p) v(xdut.ramp_n) v(xdut.start_b) v(xdut.thr)
.endc
.end
