* ideal stand-ins for bias, replica and v2t, to check the measurement of bench/v2t_bank.sp
* The including deck sets variant:
*   0  window 5 ns + 0.16 ns a code, 0.08 ns more from code 16
*   1  window 5 ns + 0.16 ns a code, 0.08 ns less from code 16
*   2  window 10 ns - 0.16 ns a code
*   3  stop never fires at code 31
*   4  start output low at the release
* Expected, variant 0: window_0_ns 5, window_15_ns 7.4, window_16_ns 7.64, window_31_ns 10.04,
* mean_step_ns 0.162581, carry_step_lsb 1.47619. Variant 1: window_16_ns 7.48, window_31_ns 9.88,
* mean_step_ns 0.157419, carry_step_lsb 0.508197. Variants 2 to 4 must end with an error.

.subckt bias iref pd vbn vbp vcm ibias vdd vss
rref iref vss 10k
rvbn vbn vss 1meg
rvbp vbp vss 1meg
rvcm vcm vss 1meg
ribias ibias vss 1meg
.ends bias

.subckt replica ramp_p ramp_n vbn vbp vcm rst rst_b sh sh_b ampr ampr_b vdd vss
rp ramp_p vss 1meg
rn ramp_n vss 1meg
.ends replica

* Both outputs fall from time in their cycle, start at 30 ns and stop one window later, with
* the code read from the bits. Variants are compared as ranges, because ngspice 45 evaluated
* 3 == 3 as false in a B-source.
.subckt v2t ramp_p ramp_n c0 c1 c2 c3 c4 ch rst rst_b thr thr_b ibias stop_b start_b vdd vss
bcycle cycle_ns vss v = 1e9*time - 50*floor(2e7*time)
bcode code vss v = (v(c0) > 0.9) + 2*(v(c1) > 0.9) + 4*(v(c2) > 0.9) + 8*(v(c3) > 0.9) + 16*(v(c4) > 0.9)
bcarry carry vss v = v(code) > 15.5 ? 1 : 0
bnever never vss v = abs(variant - 3) < 0.5 ? (v(code) > 30.5 ? 1 : 0) : 0
bwindow window_ns vss v = abs(variant - 2) < 0.5 ? 10 - 0.16*v(code) :
+ 5 + 0.16*v(code) + (abs(variant - 1) < 0.5 ? -0.08 : 0.08)*v(carry) + 1000*v(never)
bstart_at start_ns vss v = abs(variant - 4) < 0.5 ? 20 : 30
bstart start_b vss v = v(vdd)*(1 - min(max((v(cycle_ns) - v(start_ns))/0.1, 0), 1))
bstop stop_b vss v = v(vdd)*(1 - min(max((v(cycle_ns) - v(start_ns) - v(window_ns))/0.1, 0), 1))
.ends v2t
