strongarm block bench, held outputs through the core's amplify switches, phases through kit inverters

* The block has its own supply, so that its current is measured alone.
vsup vdd 0 {vdd}
vcomparator vdd_comparator 0 {vdd}
iref vdd iref 10u
vpd pd 0 0

.subckt inverter a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends inverter

* Phases in each 50 ns period as the phase generator makes them with stop at 36 ns: clock high
* to 25 ns, reset from 0.3 ns to 25.3 ns, output reset from 2 ns, comparator plate reset from 2.2 ns
* to 25.2 ns, plate short from 25.9 ns, amplify from 28.8 ns to stop, and in the trim hold from
* stop until 1.2 ns into the next period. Final drivers are sized as the phase generator's. The
* strobe comes from the clock through the phase generator's NAND2 and inverter, gated by arm,
* which stands for its arm latch (high from stop until the next period's clock falls), so the
* comparator judges each period's held level at the next rising clock and its delay follows the
* corner. Hold, arm and the plate reset stop after 16 periods, when cal_en falls for two idle
* periods, and hold and arm stay low in the calibration run.
.param calibration=0
.param strobes=16
vclk_in clk_in 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
vrst_in rst_in 0 pulse({vdd} 0 0.3n 100p 100p 24.9n 50n)
vorst_in orst_in 0 pulse({vdd} 0 2n 100p 100p 23.2n 50n)
vcrst_in crst_in 0 pulse({vdd} 0 2.2n 100p 100p 22.9n 50n {strobes})
vshc_in shc_in 0 pulse({vdd} 0 25.9n 100p 100p 24.3n 50n)
vamp_in amp_in 0 pulse({vdd} 0 28.8n 100p 100p 7.4n 50n)
vhld_in hld_in 0 pulse({vdd} {vdd*calibration} 36.2n 100p 100p 15n 50n {strobes})
varm_in arm_in 0 pulse({vdd} {vdd*calibration} 36.2n 100p 100p 38.8n 50n {strobes})
xclk clk_in clk_b vdd 0 inverter
xclk_pin clk_b clk vdd 0 inverter wn=2 wp=4
xrst rst_in rst vdd 0 inverter wn=2 wp=4
xrst_b rst rst_b vdd 0 inverter wn=2 wp=4
xorst orst_in orst vdd 0 inverter wn=0.84 wp=3.36
xorst_b orst orst_b vdd 0 inverter wn=0.84 wp=1.68
xcrst crst_in crst vdd 0 inverter wn=0.42 wp=2.52
xcrst_b crst crst_b vdd 0 inverter wn=2 wp=4
xshc shc_in shc vdd 0 inverter wn=2 wp=4
xshc_b shc shc_b vdd 0 inverter wn=2 wp=4
xamp amp_in amp vdd 0 inverter wn=2 wp=4
xamp_b amp amp_b vdd 0 inverter wn=2 wp=4
xhld hld_in hld vdd 0 inverter
xhld_b hld hld_b vdd 0 inverter
xarm arm_in arm vdd 0 inverter

.subckt nand2 a b y vdd vss
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends nand2

xstrobe clk arm strobe_b vdd 0 nand2
xclock strobe_b cmp_clk vdd 0 inverter

* trim FSM output cal_neg from 400 ns to 800 ns, and its inverse from the phase generator
vcal_neg_in cal_neg_in 0 pwl(0 {vdd} 400.3n {vdd} 400.4n 0 800.3n 0 800.4n {vdd})
xcal_neg cal_neg_in cal_neg vdd 0 inverter
xcal_neg_b cal_neg cal_neg_b vdd 0 inverter

xbias iref pd vbn vbp vcm ibias vdd 0 bias

* Core with its amplify switches on in the window as in the macro. Its gate plates are reset to the
* rails, so that its own devices stay off and its drains sit behind the switches as they are held.
xcore plate plate out_p out_n 0 vdd vcm rst rst_b orst orst_b shc shc_b amp amp_b vdd 0 cdl_core
vplate plate 0 0.9

* Held levels, 90 mV plus half of d either side of vcm, as the core holds them, against a target of
* 0.9 V plus and minus 90 mV, one period each after a first period at d = 0:
*   cal_neg 0: d = 0, -20, +0.3, -0.3, +2, -2, +20 mV
*   cal_neg 1: d = 0, +20, -0.3, +0.3, -2, +2, -20 mV at the negative level, then two idle periods
vlevel_p level_p 0 pwl(0 0.9 4.9n 0.9 5.1n 0.99
+ 104.9n 0.99 105.1n 0.98 154.9n 0.98 155.1n 0.99015 204.9n 0.99015 205.1n 0.98985
+ 254.9n 0.98985 255.1n 0.991 304.9n 0.991 305.1n 0.989 354.9n 0.989 355.1n 1
+ 404.9n 1 405.1n 0.81 504.9n 0.81 505.1n 0.8 554.9n 0.8 555.1n 0.81015
+ 604.9n 0.81015 605.1n 0.80985 654.9n 0.80985 655.1n 0.811 704.9n 0.811 705.1n 0.809
+ 754.9n 0.809 755.1n 0.82 804.9n 0.82 805.1n 0.9)
vlevel_n level_n 0 pwl(0 0.9 4.9n 0.9 5.1n 0.81
+ 104.9n 0.81 105.1n 0.82 154.9n 0.82 155.1n 0.80985 204.9n 0.80985 205.1n 0.81015
+ 254.9n 0.81015 255.1n 0.809 304.9n 0.809 305.1n 0.811 354.9n 0.811 355.1n 0.8
+ 404.9n 0.8 405.1n 0.99 504.9n 0.99 505.1n 1 554.9n 1 555.1n 0.98985
+ 604.9n 0.98985 605.1n 0.99015 654.9n 0.99015 655.1n 0.989 704.9n 0.989 705.1n 0.991
+ 754.9n 0.991 755.1n 0.98 804.9n 0.98 805.1n 0.9)

* The levels reach the next stage's capacitors through a kit switch that closes with the amplify
* window, so that the outputs are held on those capacitors and the core's open switches when the
* comparator samples them. The switches leave a pedestal that depends on the level, so the high
* side is raised and the low side lowered by half of the held error that calibration runs without
* the comparator measure at d = 0.
.param correction=0
bplace_p place_p 0 v = v(vcm) + v(level_p) - 0.9 + (v(level_p) > 0.9 ? correction/2 : -correction/2)
bplace_n place_n 0 v = v(vcm) + v(level_n) - 0.9 + (v(level_n) > 0.9 ? correction/2 : -correction/2)
xplace_pn place_p amp cdac_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplace_pp place_p amp_b cdac_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplace_nn place_n amp cdac_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplace_np place_n amp_b cdac_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* next stage: its switch opens 1 ns after each rising edge and closes at 10 ns, as in the harness
vtake_in take_in 0 pulse(0 {vdd} 1n 100p 100p 8.8n 50n)
xtake take_in take vdd 0 inverter wn=2 wp=4
xtake_b take take_b vdd 0 inverter wn=2 wp=4
xsnp out_p take cdac_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspp out_p take_b cdac_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnn out_n take cdac_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn out_n take_b cdac_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp cdac_p 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xln cdac_n 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* wire loads as the top netlist estimates them
cw_op out_p 0 10f
cw_on out_n 0 10f

* target, 3 Vcal differential through 1 kohm
vtgt_p tgt_src_p 0 0.99
vtgt_n tgt_src_n 0 0.81
rtgt_p tgt_src_p tgt_p 1k
rtgt_n tgt_src_n tgt_n 1k

xdut out_p out_n tgt_p tgt_n cal_neg cal_neg_b crst crst_b hld hld_b cmp_clk vcm cmp vdd_comparator 0 strongarm

* cmp drives a D input of the trim FSM, the input inverter of sky130_fd_sc_hd__dfxtp_1, and its wire
xflop_n flop cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflop_p flop cmp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_cmp cmp 0 10f

* decisions turn on 0.1 mV against 0.9 V levels, so the tolerance is tighter than the default
.options reltol=1e-5

.control
set num_threads=1
save cmp v(out_p) v(out_n) v(tgt_p) v(tgt_n) v(vdd) v(vcm) cmp_clk xdut.g_p xdut.g_n xdut.clock_b vcomparator#branch

let missing = 1e99
let periods = 16
let period = 50e-9
let correction = 0
let pedestal = missing
let step = missing
let idle_ua = missing

* idle current at the run's own supply and temperature, two periods after the last strobe
alterparam strobes=2
reset
tran 10p 200n 0 50p
let idle = missing
meas tran idle avg vcomparator#branch from=150n to=200n
if idle > 1e98
  echo "error: no idle current"
  quit 1
end
let const.idle_ua = -1e6*idle

* calibration and decisions at the run's own supply and temperature
alterparam strobes=16

* Held error at d = 0 at the end of the second period and the held step to -20 mV at the end of
* the third, where the comparator judges them, comparator never connected. A second run with the correction in place takes out what the shifted levels
* change in the pedestal, and gives the step that the input fraction is taken against.
foreach pass 1 2
  alterparam calibration=1
  alterparam correction=$&correction
  reset
  tran 10p 150n 0 50p
  let held_error = v(out_p) - v(out_n) - v(tgt_p) + v(tgt_n)
  let residual = missing
  let stepped = missing
  meas tran residual find held_error at=99.9n
  meas tran stepped find held_error at=149.9n
  if residual > 1e98 | stepped > 1e98
    echo "error: no held output in calibration run $pass"
    quit 1
  end
  if $pass = 1
    let const.pedestal = residual
  end
  let const.correction = correction - residual
  let const.step = residual - stepped
end
alterparam calibration=0
alterparam correction=$&correction
reset
tran 10p 900n 0 50p

let supply = missing
meas tran supply find v(vdd) at=1n
if supply > 1e98
  echo "error: no supply"
  quit 1
end
let high = 0.9*supply
let half = 0.5*supply
let low = 0.1*supply

* expected cmp per period, 2 where d = 0
compose expect values 2 2 0 1 0 1 0 1 2 2 0 1 0 1 0 1
compose smallest values 0 0 0 1 1 0 0 0 0 0 0 1 1 0 0 0

* Decisions 5 ns after the strobe at the next rising clock, resolution at the smallest d. The
* settling is timed only for a right decision that moves cmp, so that a wrong one counts as wrong
* and leaves no failed measure.
let failed = 0
let wrong = 0
let resolve_ns = 0
let resolved = 0
let k = 0
while k < periods
  let start = k*period + 40n
  let t_end = start + period
  let t_clock = missing
  meas tran t_clock when v(cmp_clk)=$&half rise=1 from=$&start to=$&t_end
  if t_clock > 1e98
    let failed = failed + 1
  else
    if expect[k] < 2
      let t_sample = t_clock + 5n
      let level = missing
      let before = missing
      meas tran level find v(cmp) at=$&t_sample
      meas tran before find v(cmp) at=$&t_clock
      if level > 1e98 | before > 1e98
        let failed = failed + 1
      else
        let right = 0
        let moved = 0
        if expect[k] = 1
          if level > high
            let right = 1
          end
          if before < half
            let moved = 1
          end
        else
          if level < low
            let right = 1
          end
          if before > half
            let moved = 1
          end
        end
        if right = 0
          let wrong = wrong + 1
        end
        if smallest[k] = 1 & right = 1 & moved = 1
          let t_settled = missing
          if expect[k] = 1
            meas tran t_settled when v(cmp)=$&high rise=1 from=$&t_clock to=$&t_sample
          else
            meas tran t_settled when v(cmp)=$&low fall=1 from=$&t_clock to=$&t_sample
          end
          if t_settled > 1e98
            let failed = failed + 1
          else
            let resolved = resolved + 1
            let resolve_this = 1e9*(t_settled - t_clock)
            if resolve_this > resolve_ns
              let resolve_ns = resolve_this
            end
          end
        end
      end
    end
  end
  let k = k + 1
end
if failed > 0
  echo "error: a strobe or a decision is missing"
  quit 1
end

* gate difference when the gates are isolated, at d = 0 and at -20 mV, at the ends of the second
* and third periods
let gate_difference = v(xdut.g_p) - v(xdut.g_n)
let t_zero = missing
let t_step = missing
meas tran t_zero when v(xdut.clock_b)=$&half fall=1 from=90n to=110n
meas tran t_step when v(xdut.clock_b)=$&half fall=1 from=140n to=160n
let g_zero = missing
let g_step = missing
if t_zero < 1e98
  meas tran g_zero find gate_difference at=$&t_zero
end
if t_step < 1e98
  meas tran g_step find gate_difference at=$&t_step
end

* supply current of the block during a trim period
let trim = missing
meas tran trim avg vcomparator#branch from=350n to=400n

let found = vector(3)
let found[0] = g_zero
let found[1] = g_step
let found[2] = trim
if vecmax(found) > 1e98
  echo "error: a measurement found nothing"
  quit 1
end

if step < 0.01
  echo "error: the held step to -20 mV is not there"
  quit 1
end
let input_fraction = (g_zero - g_step)/step
let held_step_mv = 1e3*step
let trim_ua = -1e6*trim

let pedestal_mv = 1e3*pedestal
echo "pedestal_mv = $&pedestal_mv"
echo "wrong = $&wrong"
if resolved = 0
  echo "resolve_ns is not printed, because no decision at the smallest d was right"
else
  echo "resolve_ns = $&resolve_ns"
end
echo "idle_ua = $&idle_ua"
echo "trim_ua = $&trim_ua"
echo "held_step_mv = $&held_step_mv"
echo "input_fraction = $&input_fraction"
.endc

.end
