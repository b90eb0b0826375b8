nastrel latest stop at the highest trim code
.include spice/nastrel.spice
.param code=31 half=0 calen=0 calneg=0 vcal=60m
.include bench/controls.spice
.include bench/harness.spice

vres res 0 70m

.control
set num_threads=1
save v(clk) v(vdd) v(xdut.amp)
tran 0.1n 101n 0 0.5n

* second cycle, thresholds at half the live supply
let clkn = v(clk)/v(vdd)
let ampn = v(xdut.amp)/v(vdd)
meas tran edge when clkn=0.5 rise=1
meas tran stop when ampn=0.5 fall=2
.endc
.end
