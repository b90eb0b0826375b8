sampler block bench

vsup vdd 0 {vdd}
vgnd vss 0 0

* residue, 70 mV steps of both signs, 1 kohm per side
vin_p src_p 0 pwl(0 0.9 4.9n 0.9 5.1n 0.935 29.9n 0.935 30.1n 0.9 54.9n 0.9 55.1n 0.865 79.9n 0.865 80.1n 0.9)
vin_n src_n 0 pwl(0 0.9 4.9n 0.9 5.1n 0.865 29.9n 0.865 30.1n 0.9 54.9n 0.9 55.1n 0.935 79.9n 0.935 80.1n 0.9)
rin_p src_p in_p 1k
rin_n src_n in_n 1k

* calibration input, 60 mV
vcal_p cal_src_p 0 0.93
vcal_n cal_src_n 0 0.87
rcal_p cal_src_p cal_p 1k
rcal_n cal_src_n cal_n 1k

* ti in the first two periods, tc in the third, tx in the fourth
vti ti 0 pwl(0 0 0.25n 0 0.35n {vdd} 25.55n {vdd} 25.65n 0 50.25n 0 50.35n {vdd} 75.55n {vdd} 75.65n 0)
vti_b ti_b 0 pwl(0 {vdd} 0.25n {vdd} 0.35n 0 25.55n 0 25.65n {vdd} 50.25n {vdd} 50.35n 0 75.55n 0 75.65n {vdd})
vtc tc 0 pwl(0 0 100.25n 0 100.35n {vdd} 125.55n {vdd} 125.65n 0)
vtc_b tc_b 0 pwl(0 {vdd} 100.25n {vdd} 100.35n 0 125.55n 0 125.65n {vdd})
vtx tx 0 pwl(0 0 150.25n 0 150.35n {vdd} 175.55n {vdd} 175.65n 0)
vtx_b tx_b 0 pwl(0 {vdd} 150.25n {vdd} 150.35n 0 175.55n 0 175.65n {vdd})

xdut in_p in_n cal_p cal_n s_p s_n ti ti_b tc tc_b tx tx_b vdd vss sampler

* amplifier input, 0.5 pF into each gate
* The gates are held at their bias, so the pedestal is that of top-plate sampling on the whole 1 pF.
* The core samples on its gates first, which leaves it only the common-mode part.
vbias_n gate_n 0 0.5
vbias_p gate_p 0 1.0
xload_pn s_p gate_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xload_pp s_p gate_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xload_nn s_n gate_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xload_np s_n gate_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* the pedestal is a 1e-4 part of the signal level, so the tolerance is tighter than the default
.options reltol=1e-5
.tran 10p 200n 0 50p

.control
set num_threads=1
save s_p s_n
run
let difference = v(s_p) - v(s_n)
let common = (v(s_p) + v(s_n)) / 2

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
meas tran end_pos find difference at=25.5n
meas tran end_neg find difference at=75.5n
meas tran t1_pos when difference=$&level1 rise=1 from=5n to=25n
meas tran t3_pos when difference=$&level3 rise=1 from=5n to=25n
meas tran t1_neg when difference=-$&level1 fall=1 from=55n to=75n
meas tran t3_neg when difference=-$&level3 fall=1 from=55n to=75n

* pedestal
let after_pos = missing
let after_neg = missing
let cm_before = missing
let cm_after = missing
meas tran after_pos find difference at=27n
meas tran after_neg find difference at=77n
meas tran cm_before find common at=25.5n
meas tran cm_after find common at=27n

* calibration paths
let straight = missing
let crossed = missing
meas tran straight find difference at=125.5n
meas tran crossed find difference at=175.5n

let found = vector(12)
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

let pedestal_pos = abs(after_pos - end_pos)
let pedestal_neg = abs(after_neg - end_neg)
let pedestal_uv = 1e6 * pedestal_pos
if pedestal_neg > pedestal_pos
  let pedestal_uv = 1e6 * pedestal_neg
end
let pedestal_cm_mv = 1e3 * (cm_after - cm_before)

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
echo "cal_gain = $&cal_gain"
echo "cross_gain = $&cross_gain"
echo "cross_sign = $&cross_sign"
.endc

.end
