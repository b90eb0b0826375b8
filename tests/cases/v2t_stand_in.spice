* ideal stand-ins for bias, replica and v2t, to check the measurement of bench/v2t.sp
* The including deck sets variant:
*   0  stop delay grows with the supply, start trip drifts +3 mV and stop trip -5 mV
*   1  stop delay falls with the supply, start trip drifts -6 mV and stop trip +4 mV
*   2  start pair slower than stop pair
*   3  stop pair never fires
*   4  start output low before the release
* Expected at 1.8 V and 25 C, variants 0 and 1: start_delay_ns 0.5, stop_delay_ns 0.7,
* delay_difference_ns 0.2, slope_ratio 4, v1_mv 200, v2_mv 450, delay_difference_worst_ns 0.3,
* delay_difference_spread_ns 0.2, delay_worst_ns 0.8, trip_drift_mv -5 (variant 0) or -6 (variant 1).
* Variant 2: delay_ns 0.9, delay_difference_ns -0.2, delay_difference_worst_ns 0.3, delay_worst_ns 0.9.
* Variants 3 and 4 must end with an error.

.subckt bias iref pd vbn vbp vcm ibias vdd vss
rref iref vss 10k
rvbn vbn vss 1meg
rvbp vbp vss 1meg
rvcm vcm vss 1meg
ribias ibias vss 1meg
.ends bias

* ramp difference of 40 mV/ns from 80 ns to 90 ns, then 10 mV/ns, around 0.9 V, still flat at the release
.subckt replica ramp_p ramp_n vbn vbp vcm rst rst_b sh sh_b ampr ampr_b vdd vss
bramp ramp vss v = time < 80n ? 0 : (time < 90n ? 4e7*(time - 80n) : 0.4 + 1e7*(time - 90n))
bp ramp_p vss v = 0.9 + 0.5*v(ramp)
bn ramp_n vss v = 0.9 - 0.5*v(ramp)
.ends replica

* inputs equal until the release, then apart by the ramp less the threshold; the output
* falls a delay later on the local slope
.subckt stand_in_pair ramp_p ramp_n thr threshold delay out_b vdd vss
bdiff diff vss v = v(ramp_p) - v(ramp_n)
bxp xp vss v = 0.6 + (v(thr) > 0.5*v(vdd) ? 0.5*(v(diff) - v(threshold)) : 0)
bxn xn vss v = 0.6 - (v(thr) > 0.5*v(vdd) ? 0.5*(v(diff) - v(threshold)) : 0)
bslope slope vss v = v(diff) < 0.4 ? 4e7 : 1e7
bout out_b vss v = 0.5*v(vdd)*(1 - tanh((v(diff) - v(threshold) - v(slope)*v(delay))/1m))
.ends stand_in_pair

* Variants are compared as ranges, because ngspice 45 evaluated 3 == 3 as false in a B-source.
.subckt v2t ramp_p ramp_n c0 c1 c2 c3 c4 ch rst rst_b thr thr_b ibias stop_b start_b vdd vss
bv1 v1 vss v = 0.2 + (abs(variant - 1) < 0.5 ? -6m : 3m)*(temper - 25)/105
bv2 v2 vss v = 0.45 + (abs(variant - 1) < 0.5 ? 4m : -5m)*(temper - 25)/105
bd1 d1 vss v = abs(variant - 2) < 0.5 ? 0.9n : 0.5n
bd2 d2 vss v = abs(variant - 3) < 0.5 ? 1 : 0.7n + (abs(variant - 1) < 0.5 ? -1n : 1n)*(v(vdd) - 1.8)
xstart ramp_p ramp_n thr v1 d1 start_raw vdd vss stand_in_pair
xstop ramp_p ramp_n thr v2 d2 stop_b vdd vss stand_in_pair
bstart start_b vss v = abs(variant - 4) < 0.5 ? 0 : v(start_raw)
.ends v2t
