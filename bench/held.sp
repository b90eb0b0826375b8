nastrel held output linearity and memory at the middle trim code
.include spice/nastrel.spice
.param code=16 half=0 calen=0 calneg=0 vcal=60m
.include bench/controls.spice
.include bench/harness.spice

* Every level is held for at least two cycles and only its last sample is read,
* so the gains carry no memory. The reads of both gains are centred on cycle 5.5,
* so that a gain still drifting after the operating point cancels in the ratio.
* Zero follows +70 mV and -70 mV for the memory.
vres res 0 pwl(0 35m 100n 35m 100.2n 70m 250n 70m 250.2n 0 300n 0 300.2n -70m
+ 400n -70m 400.2n 0 450n 0 450.2n -35m)

.control
set num_threads=1
save v(out_p) v(out_n) v(in_p) v(in_n)
tran 0.1n 551n 0 0.5n

* held outputs as the next stage takes them
let od = v(out_p) - v(out_n)
let id = v(in_p) - v(in_n)
meas tran out_pos35 find od at=100.9n
meas tran out_pos70 find od at=250.9n
meas tran out_after_pos find od at=300.9n
meas tran out_neg70 find od at=400.9n
meas tran out_after_neg find od at=450.9n
meas tran out_neg35 find od at=550.9n
meas tran in_pos35 find id at=75n
meas tran in_pos70 find id at=225n
meas tran in_neg70 find id at=375n
meas tran in_neg35 find id at=525n
.endc
.end
