nastrel untrimmed input-referred offset, zero input then +/-35 mV for the gain
.include spice/nastrel.spice
.param code=16 half=0 calen=0 calneg=0 vcal=60m
.include bench/controls.spice
.include bench/harness.spice

vres res 0 pwl(0 0 100n 0 100.2n 35m 150n 35m 150.2n -35m)

.control
set num_threads=1
save v(out_p) v(out_n) v(in_p) v(in_n)
tran 0.1n 201n 0 0.5n
let od = v(out_p) - v(out_n)
let id = v(in_p) - v(in_n)
meas tran out_zero find od at=100.9n
meas tran out_pos find od at=150.9n
meas tran out_neg find od at=200.9n
meas tran in_pos find id at=125n
meas tran in_neg find id at=175n
let gain = (out_pos - out_neg)/(in_pos - in_neg)
let offset_mv = 1e3*out_zero/gain
print gain offset_mv
.endc
.end
