nastrel supply current over 8 cycles at 20 MS/s, reference current included
.include spice/nastrel.spice
.param code=16 half=0 calen=0 calneg=0 vcal=60m
.include bench/controls.spice
.include bench/harness.spice

* residue alternating +/-35 mV
vres res 0 pulse(35m -35m 0.2n 200p 200p 49.8n 100n)

.control
set num_threads=1
save i(vdd)
tran 0.1n 450n 0 0.5n
meas tran idd avg i(vdd) from=50n to=450n
let idd_ua = -idd*1e6
print idd_ua
.endc
.end
