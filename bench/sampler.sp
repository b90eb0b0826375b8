sampler block bench

vsup vdd 0 {vdd}
vgnd vss 0 0

.subckt bench_inv a y vdd vss wn=0.84 wp=1.68
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bench_inv

* residue, 70 mV steps of both signs, 1 kohm per side
vin_p src_p 0 pwl(0 0.9 4.9n 0.9 5.1n 0.935 29.9n 0.935 30.1n 0.9 54.9n 0.9 55.1n 0.865 79.9n 0.865 80.1n 0.9
+ 204.9n 0.9 205.1n 0.935 229.9n 0.935 230.1n 0.9 254.9n 0.9 255.1n 0.865 279.9n 0.865 280.1n 0.9)
vin_n src_n 0 pwl(0 0.9 4.9n 0.9 5.1n 0.865 29.9n 0.865 30.1n 0.9 54.9n 0.9 55.1n 0.935 79.9n 0.935 80.1n 0.9
+ 204.9n 0.9 205.1n 0.865 229.9n 0.865 230.1n 0.9 254.9n 0.9 255.1n 0.935 279.9n 0.935 280.1n 0.9)
rin_p src_p in_p 1k
rin_n src_n in_n 1k

* calibration input, 60 mV
vcal_p cal_src_p 0 0.93
vcal_n cal_src_n 0 0.87
rcal_p cal_src_p cal_p 1k
rcal_n cal_src_n cal_n 1k

* phases through two kit inverters each, with the drive strengths of the phase generator
* The bench starts in reset and track, so the operating point holds the gates at their bias.
* ti covers periods 1, 2, 5 and 6, tc period 3 and tx period 4. In the first four the core's
* reset ends 0.3 ns before tracking, as in the macro. In the last two it ends 0.7 ns after, so
* that the gates stay on their bias switches and the pedestal lands on the whole plate capacitance.
* The plates are shorted from 27 ns in every period, after the pedestal has been read.
vti ti_in 0 pwl(0 0 25.55n 0 25.65n {vdd} 50.25n {vdd} 50.35n 0 75.55n 0 75.65n {vdd}
+ 200.25n {vdd} 200.35n 0 225.55n 0 225.65n {vdd} 250.25n {vdd} 250.35n 0 275.55n 0 275.65n {vdd})
vtc tc_in 0 pwl(0 {vdd} 100.25n {vdd} 100.35n 0 125.55n 0 125.65n {vdd})
vtx tx_in 0 pwl(0 {vdd} 150.25n {vdd} 150.35n 0 175.55n 0 175.65n {vdd})
vrst rst_in 0 pwl(0 0 25.25n 0 25.35n {vdd} 50.25n {vdd} 50.35n 0 75.25n 0 75.35n {vdd}
+ 100.25n {vdd} 100.35n 0 125.25n 0 125.35n {vdd} 150.25n {vdd} 150.35n 0 175.25n 0 175.35n {vdd}
+ 200.25n {vdd} 200.35n 0 226.25n 0 226.35n {vdd} 250.25n {vdd} 250.35n 0 276.25n 0 276.35n {vdd})
vorst orst_in 0 pulse({vdd} 0 2.25n 0.1n 0.1n 22.9n 50n)
vsh sh_in 0 pulse({vdd} 0 26.95n 0.1n 0.1n 23.05n 50n)
xiti ti_in ti vdd vss bench_inv
xitib ti ti_b vdd vss bench_inv
xitc tc_in tc vdd vss bench_inv
xitcb tc tc_b vdd vss bench_inv
xitx tx_in tx vdd vss bench_inv
xitxb tx tx_b vdd vss bench_inv
xirst rst_in rst vdd vss bench_inv wn=2 wp=4
xirstb rst rst_b vdd vss bench_inv wn=2 wp=4
xiorst orst_in orst vdd vss bench_inv
xiorstb orst orst_b vdd vss bench_inv
xish sh_in sh vdd vss bench_inv wn=2 wp=4
xishb sh sh_b vdd vss bench_inv wn=2 wp=4

xdut in_p in_n cal_p cal_n s_p s_n ti ti_b tc tc_b tx tx_b vdd vss sampler

* next stage: the core with its bias, held out of amplification
iref vdd iref 10u
vpd pd 0 0
xbias iref pd vbn vbp vcm ibias vdd vss bias
xcore s_p s_n out_p out_n vbn vbp vcm rst rst_b orst orst_b sh sh_b vss vdd vdd vss cdl_core
xcdac_p out_p vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcdac_n out_n vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* estimated wire loads, as in the top netlist
cw_sp s_p vss 15f
cw_sn s_n vss 15f
cw_rst rst vss 40f
cw_rstb rst_b vss 40f
cw_sh sh vss 30f
cw_shb sh_b vss 30f

* the pedestal is a 1e-4 part of the signal level, so the tolerance is tighter than the default
.options reltol=1e-5
.tran 10p 300n 0 50p

.control
set num_threads=1
save s_p s_n xcore.gnp xcore.gnn xcore.gpp xcore.gpn
run
let difference = v(s_p) - v(s_n)
let common = (v(s_p) + v(s_n)) / 2
let gates = (v(xcore.gnp) + v(xcore.gnn) + v(xcore.gpp) + v(xcore.gpn)) / 4

let missing = 1e99
let step = 0.07
let vcal = 0.06
let track = 25.3
let level1 = step * (1 - exp(-1))
let level3 = step * (1 - exp(-3))

* settling and time constant
let end_pos = missing
let end_neg = missing
let t1_pos = missing
let t3_pos = missing
let t1_neg = missing
let t3_neg = missing
meas tran end_pos find difference at=25.2n
meas tran end_neg find difference at=75.2n
meas tran t1_pos when difference=$&level1 rise=1 from=5n to=25n
meas tran t3_pos when difference=$&level3 rise=1 from=5n to=25n
meas tran t1_neg when difference=-$&level1 fall=1 from=55n to=75n
meas tran t3_neg when difference=-$&level3 fall=1 from=55n to=75n

* pedestal on the plates with the gates on their bias, and the common-mode step that
* the floating gates take in the macro's order of phases
let before_pos = missing
let before_neg = missing
let after_pos = missing
let after_neg = missing
let cm_before = missing
let cm_after = missing
let gates_before = missing
let gates_after = missing
meas tran before_pos find difference at=225.5n
meas tran before_neg find difference at=275.5n
meas tran after_pos find difference at=226.2n
meas tran after_neg find difference at=276.2n
meas tran cm_before find common at=225.5n
meas tran cm_after find common at=226.2n
meas tran gates_before find gates at=25.55n
meas tran gates_after find gates at=26.6n

* calibration paths
let straight = missing
let crossed = missing
meas tran straight find difference at=125.2n
meas tran crossed find difference at=175.2n

let found = vector(16)
let found[0] = end_pos
let found[1] = end_neg
let found[2] = t1_pos
let found[3] = t3_pos
let found[4] = t1_neg
let found[5] = t3_neg
let found[6] = after_pos
let found[7] = after_neg
let found[8] = cm_before
let found[9] = cm_after
let found[10] = straight
let found[11] = crossed
let found[12] = before_pos
let found[13] = before_neg
let found[14] = gates_before
let found[15] = gates_after
if vecmax(found) > 1e98
  echo "error: a measurement found nothing"
  quit 1
end

let settle_pos = abs(step - end_pos)
let settle_neg = abs(step + end_neg)
let settle_uv = 1e6 * settle_pos
if settle_neg > settle_pos
  let settle_uv = 1e6 * settle_neg
end

let tau_pos = (t3_pos - t1_pos) / 2
let tau_neg = (t3_neg - t1_neg) / 2
let tau_ns = 1e9 * tau_pos
if tau_neg > tau_pos
  let tau_ns = 1e9 * tau_neg
end
let track_taus = track / tau_ns

let pedestal_pos = abs(after_pos - before_pos)
let pedestal_neg = abs(after_neg - before_neg)
let pedestal_uv = 1e6 * pedestal_pos
if pedestal_neg > pedestal_pos
  let pedestal_uv = 1e6 * pedestal_neg
end
let pedestal_cm_mv = 1e3 * (cm_after - cm_before)
let gate_cm_mv = 1e3 * (gates_after - gates_before)

let cal_gain = straight / vcal
let cross_gain = crossed / vcal
let cross_sign = -1
if cross_gain < 0
  let cross_sign = 1
end

echo "settle_uv = $&settle_uv"
echo "tau_ns = $&tau_ns"
echo "track_taus = $&track_taus"
echo "pedestal_uv = $&pedestal_uv"
echo "pedestal_cm_mv = $&pedestal_cm_mv"
echo "gate_cm_mv = $&gate_cm_mv"
echo "cal_gain = $&cal_gain"
echo "cross_gain = $&cross_gain"
echo "cross_sign = $&cross_sign"
.endc

.end
