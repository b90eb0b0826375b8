v2t block bench, code 16, ramps from the replica

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd iref 10u
btemp temperature 0 v=temper

* kit inverter for the phase drivers
.subckt inverter a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends inverter

* two-input nor as in the phase generator
.subckt nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends nor2

* long-channel stage as in the phase generator's detector release, copied here because
* a deck bench gets only the cells it instantiates
.subckt lag a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends lag

* phase sources, rst 0.3 to 25.3 ns and sh 26.0 ns at typical
* The clock starts high, so the operating point is taken in reset and the bias starts settled.
vck ck 0 pulse({vdd} 0 25.08n 0.1n 0.1n 24.9n 50n)
vsh_in sh_in 0 pulse({vdd} 0 25.68n 0.1n 0.1n 24.42n 50n)

* phase drivers, sized as in the phase generator
xr1 ck r1 vdd vss inverter wn=0.84 wp=1.68
xr2 r1 rst vdd vss inverter wn=2 wp=4
xr3 rst rst_b vdd vss inverter wn=2 wp=4
xs1 sh_in sh0 vdd vss inverter
xs2 sh0 sh_b vdd vss inverter wn=2 wp=4
xs3 sh_b sh vdd vss inverter wn=2 wp=4

* detector release from sh, about 1.5 ns later, as the phase generator makes it
xt1 sh t1 vdd vss lag
xt2 t1 t2 vdd vss lag
xt3 t2 t2_b vdd vss inverter
xt4 sh_b t2_b thr0 vdd vss nor2
xt5 thr0 thr_b vdd vss inverter wn=0.84 wp=1.68
xt6 thr_b thr vdd vss inverter wn=0.84 wp=1.68

* replica window from the amplify edge, not cut at stop
xa1 sh_b vss ampr0 vdd vss nor2
xa2 ampr0 ampr1 vdd vss inverter wn=0.84 wp=1.68
xa3 ampr1 ampr vdd vss inverter wn=2 wp=4
xa4 ampr ampr_b vdd vss inverter wn=2 wp=4

* bias, replica and converter at code 16
xbias iref vss vbn vbp vcm ibias vdd vss bias
xrep ramp_p ramp_n vbn vbp vcm rst rst_b sh sh_b ampr ampr_b vdd vss replica
xv2t ramp_p ramp_n vss vss vss vss vdd vss rst rst_b thr thr_b ibias stop_b start_b vdd vss v2t

* start and stop latches of the phase generator
xl1 sh_b start_b start_set vdd vss nor2
xl2 start_set start_q start_qb vdd vss nor2
xl3 sh_b start_qb start_q vdd vss nor2
xl4 sh_b stop_b stop_set vdd vss nor2
xl5 stop_set stop_q stop_qb vdd vss nor2
xl6 sh_b stop_qb stop_q vdd vss nor2

* wire loads of the top netlist
cw_rp ramp_p vss 10f
cw_rn ramp_n vss 10f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_vcm vcm vss 20f
cw_rst rst vss 40f
cw_rstb rst_b vss 40f
cw_sh sh vss 30f
cw_shb sh_b vss 30f
cw_thr thr vss 10f
cw_thrb thr_b vss 10f
cw_stop stop_b vss 5f
cw_start start_b vss 5f

* Tighter tolerance than the default, because the trip drift is read to a tenth of
* a millivolt on a 0.5 V ramp difference.
.option reltol=1e-4

.control
set num_threads=1
save ramp_p ramp_n start_b stop_b thr vdd temperature
save xv2t.xstart.xp xv2t.xstart.xn xv2t.xstop.xp xv2t.xstop.xn

setplot const
let missing = 1e99
let second_cycle = 52e-9
let none = vector(9)*0 + missing
let point_vdd = none
let point_temp = none
let start_delay = none
let stop_delay = none
let difference = none
let ratio = none
let v1 = none
let v2 = none
let trip_start = none
let trip_stop = none
let header = vector(2)*0 + missing
let point = 0

* supply and temperature of the corner
op
let header[0] = v(vdd)
let header[1] = v(temperature)

foreach supply 1.7 1.8 1.9
  foreach celsius -20 25 85
    alterparam vdd=$supply
    reset
    option temp=$celsius
    tran 20p 100n 0 20p

    let supply_seen = missing
    let temp_seen = missing
    meas tran supply_seen find v(vdd) at=60n
    meas tran temp_seen find v(temperature) at=60n
    if abs(supply_seen - $supply) > 1e-3
      echo "error: the run is at $&supply_seen V, not $supply V"
      quit 1
    end
    if abs(temp_seen - $celsius) > 1e-6
      echo "error: the run is at $&temp_seen C, not $celsius C"
      quit 1
    end
    let half = supply_seen/2
    let high = 0.9*supply_seen

    * release of the second cycle, both outputs still high
    let released = missing
    meas tran released when v(thr)=$&high rise=1 from=$&second_cycle
    if released > 1e98
      echo "error: no detector release at $supply V, $celsius C"
      quit 1
    end
    let start_idle = missing
    let stop_idle = missing
    meas tran start_idle find v(start_b) at=$&released
    meas tran stop_idle find v(stop_b) at=$&released
    if start_idle + stop_idle > 1e98
      echo "error: no output level at the release at $supply V, $celsius C"
      quit 1
    end
    if start_idle < half
      echo "error: start_b fell before the release at $supply V, $celsius C"
      quit 1
    end
    if stop_idle < half
      echo "error: stop_b fell before the release at $supply V, $celsius C"
      quit 1
    end

    * Thresholds are referred to the inputs and the ramp as the auto-zero lets go, at
    * 10% of thr, because the ramps already move while the detectors are auto-zeroed.
    let low = 0.1*supply_seen
    let opened = missing
    meas tran opened when v(thr)=$&low rise=1 from=$&second_cycle
    if opened > 1e98
      echo "error: no detector release at $supply V, $celsius C"
      quit 1
    end
    let ramp = v(ramp_p) - v(ramp_n)
    let slope = deriv(ramp)
    let start_inputs = v(xv2t.xstart.xp) - v(xv2t.xstart.xn)
    let stop_inputs = v(xv2t.xstop.xp) - v(xv2t.xstop.xn)
    let start_zero = missing
    let stop_zero = missing
    let ramp_zero = missing
    meas tran start_zero find start_inputs at=$&opened
    meas tran stop_zero find stop_inputs at=$&opened
    meas tran ramp_zero find ramp at=$&opened
    if start_zero + stop_zero + ramp_zero > 1e98
      echo "error: no input level at the release at $supply V, $celsius C"
      quit 1
    end

    * ideal crossings (inputs back at their release difference) and output edges
    let start_cross = missing
    let stop_cross = missing
    let start_fall = missing
    let stop_fall = missing
    meas tran start_cross when start_inputs=$&start_zero rise=1 from=$&released
    meas tran stop_cross when stop_inputs=$&stop_zero rise=1 from=$&released
    meas tran start_fall when v(start_b)=$&half fall=1 from=$&released
    meas tran stop_fall when v(stop_b)=$&half fall=1 from=$&released
    let times = vector(4)
    let times[0] = start_cross
    let times[1] = stop_cross
    let times[2] = start_fall
    let times[3] = stop_fall
    if vecmax(times) > 1e98
      echo "error: a crossing or an output edge is missing at $supply V, $celsius C"
      quit 1
    end

    * ramp difference and its slope there
    let ramp_v1 = missing
    let ramp_v2 = missing
    let slope_v1 = missing
    let slope_v2 = missing
    let ramp_start_fall = missing
    let ramp_stop_fall = missing
    meas tran ramp_v1 find ramp at=$&start_cross
    meas tran ramp_v2 find ramp at=$&stop_cross
    meas tran slope_v1 find slope at=$&start_cross
    meas tran slope_v2 find slope at=$&stop_cross
    meas tran ramp_start_fall find ramp at=$&start_fall
    meas tran ramp_stop_fall find ramp at=$&stop_fall
    let values = vector(6)
    let values[0] = ramp_v1
    let values[1] = ramp_v2
    let values[2] = slope_v1
    let values[3] = slope_v2
    let values[4] = ramp_start_fall
    let values[5] = ramp_stop_fall
    if vecmax(values) > 1e98
      echo "error: a ramp value is missing at $supply V, $celsius C"
      quit 1
    end
    if slope_v2 <= 0
      echo "error: the ramp difference is not rising at the stop crossing at $supply V, $celsius C"
      quit 1
    end

    let point_vdd[point] = supply_seen
    let point_temp[point] = temp_seen
    let start_delay[point] = 1e9*(start_fall - start_cross)
    let stop_delay[point] = 1e9*(stop_fall - stop_cross)
    let difference[point] = stop_delay[point] - start_delay[point]
    let ratio[point] = slope_v1/slope_v2
    let v1[point] = 1e3*(ramp_v1 - ramp_zero)
    let v2[point] = 1e3*(ramp_v2 - ramp_zero)
    let trip_start[point] = 1e3*(ramp_start_fall - ramp_zero)
    let trip_stop[point] = 1e3*(ramp_stop_fall - ramp_zero)
    let point = point + 1
  end
end

* nine points in the log
setplot const
print point_vdd point_temp start_delay stop_delay difference ratio v1 v2 trip_start trip_stop

* figures at the corner's own supply and temperature
let corner = -1
let index = 0
while index < 9
  if abs(point_vdd[index] - header[0]) < 1e-3
    if abs(point_temp[index] - header[1]) < 1e-6
      let corner = index
    end
  end
  let index = index + 1
end
if corner < 0
  echo "error: no point at the corner's supply and temperature"
  quit 1
end
let start_delay_ns = start_delay[corner]
let stop_delay_ns = stop_delay[corner]
let delay_ns = start_delay_ns
if stop_delay_ns > delay_ns
  let delay_ns = stop_delay_ns
end
let delay_difference_ns = difference[corner]
let slope_ratio = ratio[corner]
let v1_mv = v1[corner]
let v2_mv = v2[corner]

* over supply and temperature
let delay_difference_worst_ns = vecmax(abs(difference))
let delay_difference_spread_ns = vecmax(difference) - vecmin(difference)
let delay_worst_ns = vecmax(start_delay)
if vecmax(stop_delay) > delay_worst_ns
  let delay_worst_ns = vecmax(stop_delay)
end

* trip drift from -20 C to 85 C at 1.8 V
let cold = -1
let hot = -1
let index = 0
while index < 9
  if abs(point_vdd[index] - 1.8) < 1e-3
    if abs(point_temp[index] + 20) < 1e-6
      let cold = index
    end
    if abs(point_temp[index] - 85) < 1e-6
      let hot = index
    end
  end
  let index = index + 1
end
if cold < 0 | hot < 0
  echo "error: no 1.8 V point at -20 C or 85 C"
  quit 1
end
let trip_drift_start_mv = trip_start[hot] - trip_start[cold]
let trip_drift_stop_mv = trip_stop[hot] - trip_stop[cold]
let trip_drift_mv = trip_drift_start_mv
if abs(trip_drift_stop_mv) > abs(trip_drift_start_mv)
  let trip_drift_mv = trip_drift_stop_mv
end

echo "start_delay_ns = $&start_delay_ns"
echo "stop_delay_ns = $&stop_delay_ns"
echo "delay_ns = $&delay_ns"
echo "delay_difference_ns = $&delay_difference_ns"
echo "slope_ratio = $&slope_ratio"
echo "v1_mv = $&v1_mv"
echo "v2_mv = $&v2_mv"
echo "delay_difference_worst_ns = $&delay_difference_worst_ns"
echo "delay_difference_spread_ns = $&delay_difference_spread_ns"
echo "delay_worst_ns = $&delay_worst_ns"
echo "trip_drift_start_mv = $&trip_drift_start_mv"
echo "trip_drift_stop_mv = $&trip_drift_stop_mv"
echo "trip_drift_mv = $&trip_drift_mv"
.endc

.end
