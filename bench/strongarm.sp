strongarm block bench

vsup vdd 0 {vdd}
vgnd vss 0 0
vbias vcm 0 0.9

* target, 3 Vcal differential through 1 kohm
vtgt_p tgt_src_p 0 pwl(0 0.9 0.1n 0.9 0.3n 0.99)
vtgt_n tgt_src_n 0 pwl(0 0.9 0.1n 0.9 0.3n 0.81)
rtgt_p tgt_src_p tgt_p 1k
rtgt_n tgt_src_n tgt_n 1k

* held outputs, target level plus d, one period each after a first period at d = 0
* cal_neg 0: d = 0, -20, +0.3, -0.3, +2, -2, +20 mV
* cal_neg 1: d = 0, +20, -0.3, +0.3, -2, +2, -20 mV at the negative level, then two idle periods
vout_p out_src_p 0 pwl(0 0.9 4.9n 0.9 5.1n 0.99
+ 104.9n 0.99 105.1n 0.98 154.9n 0.98 155.1n 0.99015 204.9n 0.99015 205.1n 0.98985
+ 254.9n 0.98985 255.1n 0.991 304.9n 0.991 305.1n 0.989 354.9n 0.989 355.1n 1
+ 404.9n 1 405.1n 0.81 504.9n 0.81 505.1n 0.8 554.9n 0.8 555.1n 0.81015
+ 604.9n 0.81015 605.1n 0.80985 654.9n 0.80985 655.1n 0.811 704.9n 0.811 705.1n 0.809
+ 754.9n 0.809 755.1n 0.82 804.9n 0.82 805.1n 0.9)
vout_n out_src_n 0 pwl(0 0.9 4.9n 0.9 5.1n 0.81
+ 104.9n 0.81 105.1n 0.82 154.9n 0.82 155.1n 0.80985 204.9n 0.80985 205.1n 0.81015
+ 254.9n 0.81015 255.1n 0.809 304.9n 0.809 305.1n 0.811 354.9n 0.811 355.1n 0.8
+ 404.9n 0.8 405.1n 0.99 504.9n 0.99 505.1n 1 554.9n 1 555.1n 0.98985
+ 604.9n 0.98985 605.1n 0.99015 654.9n 0.99015 655.1n 0.989 704.9n 0.989 705.1n 0.991
+ 754.9n 0.991 755.1n 0.98 804.9n 0.98 805.1n 0.9)

* amplifier output stage, driven until stop, then held on the next stage's capacitor
vdrive drive 0 pulse(0 1 0.95n 0.1n 0.1n 34.4n 50n)
sout_p out_src_p out_p drive 0 amplifier
sout_n out_src_n out_n drive 0 amplifier
.model amplifier sw vt=0.5 vh=0.2 ron=10 roff=1e13
xcdac_p out_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdac_n out_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* phases
vrst rst 0 pulse(0 {vdd} 0.25n 0.1n 0.1n 24.9n 50n)
vrst_b rst_b 0 pulse({vdd} 0 0.25n 0.1n 0.1n 24.9n 50n)
vhld hld 0 pulse(0 {vdd} 35.95n 0.1n 0.1n 14.2n 50n 16)
vhld_b hld_b 0 pulse({vdd} 0 35.95n 0.1n 0.1n 14.2n 50n 16)
vclk cmp_clk 0 pulse(0 {vdd} 37.95n 0.1n 0.1n 12.2n 50n 16)
vneg cal_neg 0 pwl(0 0 399.95n 0 400.05n {vdd} 799.95n {vdd} 800.05n 0)
vneg_b cal_neg_b 0 pwl(0 {vdd} 399.95n {vdd} 400.05n 0 799.95n 0 800.05n {vdd})

xdut out_p out_n tgt_p tgt_n cal_neg cal_neg_b rst rst_b hld hld_b cmp_clk vcm cmp vdd vss strongarm

* digital input on cmp, supplied apart from the block
vlogic logic 0 {vdd}
xinput_n input_b cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinput_p input_b cmp logic logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* decisions turn on 0.1 mV against 0.9 V levels, so the tolerance is tighter than the default
.options reltol=1e-5
.tran 10p 900n 0 50p

.control
set num_threads=1
save cmp xdut.g_p xdut.g_n xdut.clock_b vdd vsup#branch
run
let gate_difference = v(xdut.g_p) - v(xdut.g_n)

let missing = 1e99
let periods = 16
let period = 50e-9
let clock = 38e-9
let sample = 43e-9
let step = 0.02
let failed = 0

let supply = missing
meas tran supply find v(vdd) at=1n
if supply > 1e98
  echo "error: no supply"
  quit 1
end
let high = 0.9 * supply
let half = 0.5 * supply
let low = 0.1 * supply

* expected cmp per period, 2 where d = 0
compose expect values 2 2 0 1 0 1 0 1 2 2 0 1 0 1 0 1
compose smallest values 0 0 0 1 1 0 0 0 0 0 0 1 1 0 0 0

* decisions 5 ns after cmp_clk, resolution at the smallest d
let wrong = 0
let resolve_ns = 0
let k = 0
while k < periods
  let start = k * period
  if expect[k] < 2
    let t_sample = start + sample
    let level = missing
    meas tran level find v(cmp) at=$&t_sample
    if level > 1e98
      let failed = failed + 1
    else
      if expect[k] = 1
        if level < high
          let wrong = wrong + 1
        end
      else
        if level > low
          let wrong = wrong + 1
        end
      end
    end
  end
  if smallest[k] = 1
    let t_clock = start + clock
    let t_end = start + period
    let t_settled = missing
    if expect[k] = 1
      meas tran t_settled when v(cmp)=$&high rise=1 from=$&t_clock to=$&t_end
    else
      meas tran t_settled when v(cmp)=$&low fall=1 from=$&t_clock to=$&t_end
    end
    if t_settled > 1e98
      let resolve_ns = missing
    else
      let resolve_this = 1e9 * (t_settled - t_clock)
      if resolve_this > resolve_ns
        let resolve_ns = resolve_this
      end
    end
  end
  let k = k + 1
end

* gate difference when the gates are isolated, at d = 0 and at 20 mV
let t_zero = missing
let t_step = missing
meas tran t_zero when v(xdut.clock_b)=$&half fall=1 from=87.9n to=100n
meas tran t_step when v(xdut.clock_b)=$&half fall=1 from=387.9n to=400n
let g_zero = missing
let g_step = missing
if t_zero < 1e98
  meas tran g_zero find gate_difference at=$&t_zero
end
if t_step < 1e98
  meas tran g_step find gate_difference at=$&t_step
end

* supply current, idle and during a trim period
let idle = missing
let trim = missing
meas tran idle avg vsup#branch from=850n to=900n
meas tran trim avg vsup#branch from=350n to=400n

let found = vector(4)
let found[0] = g_zero
let found[1] = g_step
let found[2] = idle
let found[3] = trim
if vecmax(found) > 1e98
  echo "error: a measurement found nothing"
  quit 1
end
if failed > 0
  echo "error: cmp was not found at a sampling time"
  quit 1
end

let input_fraction = (g_step - g_zero) / step
let idle_ua = -1e6 * idle
let trim_ua = -1e6 * trim

echo "wrong = $&wrong"
if resolve_ns > 1e98
  echo "resolve_ns is not printed, because cmp did not settle after an evaluation at the smallest d"
else
  echo "resolve_ns = $&resolve_ns"
end
echo "idle_ua = $&idle_ua"
echo "trim_ua = $&trim_ua"
echo "input_fraction = $&input_fraction"
.endc

.end
