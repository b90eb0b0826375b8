v2t block bench, code 16, ramps of 20 mV/ns a side from 0.88 V

* detector with its bias, ramps through 1 kohm a side
.subckt under_test ramp_src_p ramp_src_n rst rst_b sh sh_b ramp_n stop_b start_b vdd vss
rp ramp_src_p ramp_p 1k
rn ramp_src_n ramp_n 1k
iref vdd iref 10u
xbias iref vss vbn vbp vcm ibias vdd vss bias
xv2t ramp_p ramp_n vss vss vss vss vdd vss rst rst_b sh sh_b ibias stop_b start_b vdd vss v2t

* latch inputs of phase_gen and the wire
xstop_n stop_load stop_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstop_p stop_load stop_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xstart_n start_load start_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_p start_load start_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cstop stop_b vss 5f
cstart start_b vss 5f
.ends under_test

vsup vdd 0 {vdd}
vgnd vss 0 0
btemp temperature 0 v=temper

* supply steps of +50 mV and -50 mV, 4 ns after the second amplify edge
vup vdd_up vdd pwl(0 0 80.2n 0 81.2n 50m)
vdown vdd_down vdd pwl(0 0 80.2n 0 81.2n -50m)

* phases, amplify edges at 26.2 ns and 76.2 ns
vrst rst 0 pulse(0 {vdd} 0.25n 0.1n 0.1n 24.9n 50n)
vrst_b rst_b 0 pulse({vdd} 0 0.25n 0.1n 0.1n 24.9n 50n)
vsh sh 0 pulse(0 {vdd} 26.15n 0.1n 0.1n 23.9n 50n)
vsh_b sh_b 0 pulse({vdd} 0 26.15n 0.1n 0.1n 23.9n 50n)

* the same phases on the stepped supplies, as the phase generator would drive them
brst_up rst_up 0 v=v(rst)*v(vdd_up)/v(vdd)
brst_b_up rst_b_up 0 v=v(rst_b)*v(vdd_up)/v(vdd)
bsh_up sh_up 0 v=v(sh)*v(vdd_up)/v(vdd)
bsh_b_up sh_b_up 0 v=v(sh_b)*v(vdd_up)/v(vdd)
brst_down rst_down 0 v=v(rst)*v(vdd_down)/v(vdd)
brst_b_down rst_b_down 0 v=v(rst_b)*v(vdd_down)/v(vdd)
bsh_down sh_down 0 v=v(sh)*v(vdd_down)/v(vdd)
bsh_b_down sh_b_down 0 v=v(sh_b)*v(vdd_down)/v(vdd)

* ramps from each amplify edge to the next reset
* The first period only brings the auto-zero to the state it starts from in operation.
vramp_p ramp_src_p 0 pwl(0 0.88 26.2n 0.88 50.25n 1.361 50.35n 0.88 76.2n 0.88 96.2n 1.28)
vramp_n ramp_src_n 0 pwl(0 0.88 26.2n 0.88 50.25n 0.399 50.35n 0.88 76.2n 0.88 96.2n 0.48)

xsteady ramp_src_p ramp_src_n rst rst_b sh sh_b ramp_n stop_b start_b vdd vss under_test
xup ramp_src_p ramp_src_n rst_up rst_b_up sh_up sh_b_up ramp_n_up stop_up start_up vdd_up vss under_test
xdown ramp_src_p ramp_src_n rst_down rst_b_down sh_down sh_b_down ramp_n_down stop_down start_down vdd_down vss under_test

.options reltol=1e-5

.control
set num_threads=1
save ramp_n stop_b start_b stop_up stop_down vdd vdd_up vdd_down temperature

* constants and results for every plot
setplot const
let missing = 1e99
let start_level = 0.88
let amplify = 76.2e-9
let settled = 77e-9
let trips = vector(2)

* run's temperature, steady and stepped supplies
tran 10p 95n 0 10p
let s_up = v(stop_up) - v(vdd_up)/2
let s_down = v(stop_down) - v(vdd_down)/2
let supply = missing
let t_stop = missing
let t_up = missing
let t_down = missing
let t_start = missing
meas tran supply find v(vdd) at=51n
if supply > 1e98
  echo "error: no supply"
  quit 1
end
let half = supply/2
meas tran t_stop when v(stop_b)=$&half fall=1 from=$&settled
meas tran t_up when s_up=0 fall=1 from=$&settled
meas tran t_down when s_down=0 fall=1 from=$&settled
meas tran t_start when v(start_b)=$&half fall=1 from=$&amplify
* The fall is read on the detector's pin, which lags the source by about 8 mV.
let ramp_at_stop = missing
if t_stop < 1e98
  meas tran ramp_at_stop find v(ramp_n) at=$&t_stop
end

let found = vector(5)
let found[0] = t_stop
let found[1] = t_up
let found[2] = t_down
let found[3] = t_start
let found[4] = ramp_at_stop
if vecmax(found) > 1e98
  echo "error: a measurement found nothing"
  quit 1
end

let trip_mv = 1e3*(start_level - ramp_at_stop)
let stop_time_ns = 1e9*(t_stop - amplify)
let start_delay_ns = 1e9*(t_start - amplify)
let stop_shift_up_ps = 1e12*(t_up - t_stop)
let stop_shift_down_ps = 1e12*(t_down - t_stop)
let stop_shift_ps = abs(stop_shift_up_ps)
if abs(stop_shift_down_ps) > stop_shift_ps
  let stop_shift_ps = abs(stop_shift_down_ps)
end

echo "trip_mv = $&trip_mv"
echo "stop_time_ns = $&stop_time_ns"
echo "start_delay_ns = $&start_delay_ns"
echo "stop_shift_up_ps = $&stop_shift_up_ps"
echo "stop_shift_down_ps = $&stop_shift_down_ps"
echo "stop_shift_ps = $&stop_shift_ps"

* trip at the ends of the temperature range
* The header's temperature is not restored afterwards, so these runs come last.
foreach wanted -20 85
  option temp=$wanted
  tran 10p 95n 0 10p
  let seen = missing
  let supply = missing
  let t_cross = missing
  let ramp_cross = missing
  meas tran seen find v(temperature) at=51n
  meas tran supply find v(vdd) at=51n
  if supply < 1e98
    let half = supply/2
    meas tran t_cross when v(stop_b)=$&half fall=1 from=$&settled
  end
  if t_cross < 1e98
    meas tran ramp_cross find v(ramp_n) at=$&t_cross
  end
  if ramp_cross > 1e98
    echo "error: no stop at $wanted C"
    quit 1
  end
  if abs(seen - $wanted) > 1e-6
    echo "error: the run is at $&seen C, not $wanted C"
    quit 1
  end
  if $wanted < 0
    let trips[0] = 1e3*(start_level - ramp_cross)
  else
    let trips[1] = 1e3*(start_level - ramp_cross)
  end
end

let trip_cold_mv = trips[0]
let trip_hot_mv = trips[1]
let trip_drift_mv = trip_hot_mv - trip_cold_mv
echo "trip_cold_mv = $&trip_cold_mv"
echo "trip_hot_mv = $&trip_hot_mv"
echo "trip_drift_mv = $&trip_drift_mv"
.endc

.end
