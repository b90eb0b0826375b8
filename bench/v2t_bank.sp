v2t trim bank, windows at codes 0, 15, 16 and 31 from the replica

.include $ROOT/spice/bias.spice
.include $ROOT/spice/replica.spice

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd iref 10u

* kit inverter for the phase and code drivers
.subckt inverter a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends inverter

.subckt nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends nor2

.subckt lag a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends lag

* phase sources as in the v2t bench, the clock starting high so that the operating point is in reset
vck ck 0 pulse({vdd} 0 25.08n 0.1n 0.1n 24.9n 50n)
vsh_in sh_in 0 pulse({vdd} 0 25.68n 0.1n 0.1n 24.42n 50n)

* phase drivers
xr1 ck r1 vdd vss inverter wn=0.84 wp=1.68
xr2 r1 rst vdd vss inverter wn=2 wp=4
xr3 rst rst_b vdd vss inverter wn=2 wp=4
xs1 sh_in sh0 vdd vss inverter
xs2 sh0 sh_b vdd vss inverter wn=2 wp=4
xs3 sh_b sh vdd vss inverter wn=2 wp=4

* detector release
xt1 sh t1 vdd vss lag
xt2 t1 t2 vdd vss lag
xt3 t2 t2_b vdd vss inverter
xt4 sh_b t2_b thr0 vdd vss nor2
xt5 thr0 thr_b vdd vss inverter wn=0.84 wp=1.68
xt6 thr_b thr vdd vss inverter wn=0.84 wp=1.68

* replica window from the amplify edge
xa1 sh_b vss ampr0 vdd vss nor2
xa2 ampr0 ampr1 vdd vss inverter wn=0.84 wp=1.68
xa3 ampr1 ampr vdd vss inverter wn=2 wp=4
xa4 ampr ampr_b vdd vss inverter wn=2 wp=4

* Codes 16, 0, 15, 16 and 31 in cycles 0 to 4, each set 1 ns after its cycle's rising clock
* edge. The first cycle only settles the bias and the ramps.
.param rise=0.1n
vb0 b0 0 pwl(0 0 51n 0 {51n+rise} 0 101n 0 {101n+rise} {vdd} 151n {vdd} {151n+rise} 0 201n 0 {201n+rise} {vdd})
vb1 b1 0 pwl(0 0 51n 0 {51n+rise} 0 101n 0 {101n+rise} {vdd} 151n {vdd} {151n+rise} 0 201n 0 {201n+rise} {vdd})
vb2 b2 0 pwl(0 0 51n 0 {51n+rise} 0 101n 0 {101n+rise} {vdd} 151n {vdd} {151n+rise} 0 201n 0 {201n+rise} {vdd})
vb3 b3 0 pwl(0 0 51n 0 {51n+rise} 0 101n 0 {101n+rise} {vdd} 151n {vdd} {151n+rise} 0 201n 0 {201n+rise} {vdd})
vb4 b4 0 pwl(0 {vdd} 51n {vdd} {51n+rise} 0 101n 0 {101n+rise} 0 151n 0 {151n+rise} {vdd} 201n {vdd} {201n+rise} {vdd})

* code drivers
xc0a b0 c0_b vdd vss inverter
xc0b c0_b c0 vdd vss inverter
xc1a b1 c1_b vdd vss inverter
xc1b c1_b c1 vdd vss inverter
xc2a b2 c2_b vdd vss inverter
xc2b c2_b c2 vdd vss inverter
xc3a b3 c3_b vdd vss inverter
xc3b c3_b c3 vdd vss inverter
xc4a b4 c4_b vdd vss inverter
xc4b c4_b c4 vdd vss inverter
xcha vss ch_b vdd vss inverter
xchb ch_b ch vdd vss inverter

* bias, replica and converter
xbias iref vss vbn vbp vcm ibias vdd vss bias
xrep ramp_p ramp_n vbn vbp vcm rst rst_b sh sh_b ampr ampr_b vdd vss replica
xv2t ramp_p ramp_n c0 c1 c2 c3 c4 ch rst rst_b thr thr_b ibias stop_b start_b vdd vss v2t

* start and stop latches of the phase generator
xl1 sh_b start_b start_set vdd vss nor2
xl2 start_set start_q start_qb vdd vss nor2
xl3 sh_b start_qb start_q vdd vss nor2
xl4 sh_b stop_b stop_set vdd vss nor2
xl5 stop_set stop_q stop_qb vdd vss nor2
xl6 sh_b stop_qb stop_q vdd vss nor2

* wire loads of the top netlist that lie outside the drawn v2t
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_vcm vcm vss 20f
cw_rst rst vss 40f
cw_rstb rst_b vss 40f
cw_sh sh vss 30f
cw_shb sh_b vss 30f

.option reltol=1e-4

.control
set num_threads=1
save start_b stop_b thr vdd
tran 20p 250n 0 20p

let missing = 1e99
let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]
let codes = vector(4)
let codes[0] = 0
let codes[1] = 15
let codes[2] = 16
let codes[3] = 31
let window = vector(4)
let failed = 0
let cycle = 1
while cycle < 5
  let from = 50e-9*cycle + 25e-9
  let to = 50e-9*(cycle + 1)
  let code = codes[cycle - 1]
  let window[cycle - 1] = missing

  * both outputs high at the release, then one falling edge each before the next cycle
  let released = missing
  let start_idle = missing
  let stop_idle = missing
  let start_fall = missing
  let stop_fall = missing
  meas tran released when v(thr)=$&high rise=1 from=$&from to=$&to
  if released > 1e98
    echo "error: no detector release at code $&code"
    let failed = 1
  else
    meas tran start_idle find v(start_b) at=$&released
    meas tran stop_idle find v(stop_b) at=$&released
    meas tran start_fall when v(start_b)=$&half fall=1 from=$&released to=$&to
    meas tran stop_fall when v(stop_b)=$&half fall=1 from=$&released to=$&to
  end
  if released < 1e98
    if start_idle < half | stop_idle < half
      echo "error: an output was low at the release at code $&code"
      let failed = 1
    end
    if start_fall > 1e98
      echo "error: no start edge at code $&code"
      let failed = 1
    end
    if stop_fall > 1e98
      echo "error: no stop edge before the next cycle at code $&code"
      let failed = 1
    end
  end
  if start_fall < 1e98 & stop_fall < 1e98
    if stop_fall <= start_fall
      echo "error: stop came before start at code $&code"
      let failed = 1
    else
      let this_window = 1e9*(stop_fall - start_fall)
      let window[cycle - 1] = this_window
      let stop_in_cycle = 1e9*(stop_fall - 50e-9*cycle)
      echo "code $&code: window $&this_window ns, stop $&stop_in_cycle ns into its cycle"
    end
  end
  let cycle = cycle + 1
end
if failed > 0
  quit 1
end

let window_0_ns = window[0]
let window_15_ns = window[1]
let window_16_ns = window[2]
let window_31_ns = window[3]
let mean_step_ns = (window_31_ns - window_0_ns)/31
if mean_step_ns <= 0
  echo "error: the window does not grow from code 0 to code 31"
  quit 1
end
let carry_step_lsb = (window_16_ns - window_15_ns)/mean_step_ns
echo "window_0_ns = $&window_0_ns"
echo "window_15_ns = $&window_15_ns"
echo "window_16_ns = $&window_16_ns"
echo "window_31_ns = $&window_31_ns"
echo "mean_step_ns = $&mean_step_ns"
echo "carry_step_lsb = $&carry_step_lsb"
.endc

.end
