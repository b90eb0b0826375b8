cdl_core block bench, held gain for +35 mV then -35 mV after a fixed amplify window
.include spice/bias.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

.subckt bench_inv a y vdd vss wn=0.84 wp=1.68
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bench_inv

* sampled residue from 1 kohm per side, two cycles a polarity
* Each side steps to 0.9 V at 25.8 ns, ahead of the plate short, as the sampled
* plates do when the short closes in the macro.
vsp src_p 0 pwl(0 0.9175 25.8n 0.9175 26n 0.9 50.3n 0.9 50.5n 0.9175 75.8n 0.9175 76n 0.9
+ 100.3n 0.9 100.5n 0.8825 125.8n 0.8825 126n 0.9 150.3n 0.9 150.5n 0.8825 175.8n 0.8825 176n 0.9)
vsn src_n 0 pwl(0 0.8825 25.8n 0.8825 26n 0.9 50.3n 0.9 50.5n 0.8825 75.8n 0.8825 76n 0.9
+ 100.3n 0.9 100.5n 0.9175 125.8n 0.9175 126n 0.9 150.3n 0.9 150.5n 0.9175 175.8n 0.9175 176n 0.9)
rsp src_p s_p 1k
rsn src_n s_n 1k

* phases through two kit inverters each, with the phase generator's drive strengths
* The amplify window is the whole circuit's at typical and code 16, 6.29 ns between
* the 0.9 V crossings of amp, and it starts 7.0 ns after the reset release as there.
vrst rst_in 0 pulse({vdd} 0 25.2n 0.1n 0.1n 25n 50n)
vorst orst_in 0 pulse({vdd} 0 25.2n 0.1n 0.1n 27n 50n)
vsh sh_in 0 pulse(0 {vdd} 26.3n 0.1n 0.1n 23.5n 50n)
vamp amp_in 0 pulse(0 {vdd} 32.34n 0.1n 0.1n 6.18n 50n)
xirst rst_in rst_m vdd vss bench_inv wn=2 wp=4
xirstb rst_m rst vdd vss bench_inv wn=2 wp=4
xirstc rst rst_b vdd vss bench_inv wn=2 wp=4
xiorst orst_in orst_m vdd vss bench_inv
xiorstb orst_m orst vdd vss bench_inv wn=0.84 wp=3.36
xiorstc orst orst_b vdd vss bench_inv
xish sh_in sh_m vdd vss bench_inv wn=2 wp=4
xishb sh_m sh vdd vss bench_inv wn=2 wp=4
xishc sh sh_b vdd vss bench_inv wn=2 wp=4
xiamp amp_in amp_m vdd vss bench_inv wn=0.84 wp=1.68
xiampb amp_m amp vdd vss bench_inv wn=2 wp=4
xiampc amp amp_b vdd vss bench_inv wn=2 wp=4

* bias levels from the bias block
iref vdd iref 10u
vpd pd 0 0
xbias iref pd vbn vbp vcm ibias vdd vss bias

xdut s_p s_n out_p out_n vbn vbp vcm rst rst_b orst orst_b sh sh_b amp amp_b vdd vss cdl_core

* next stage, 200 fF of MIM per side
xlp out_p vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xln out_n vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.option trtol=1

.control
set num_threads=1
save out_p out_n amp src_p src_n
tran 0.1n 201n 0 0.5n

* held outputs where the next stage would take them, 0.9 ns after the period ends
let od = v(out_p) - v(out_n)
let oc = (v(out_p) + v(out_n)) / 2
let id = v(src_p) - v(src_n)
let missing = 1e99
let out_pos = missing
let out_neg = missing
let out_cm = missing
let in_pos = missing
let in_neg = missing
let start = missing
let stop = missing
meas tran out_pos find od at=100.9n
meas tran out_neg find od at=200.9n
meas tran out_cm find oc at=200.9n
meas tran in_pos find id at=75n
meas tran in_neg find id at=175n
meas tran start when v(amp)=0.9 rise=4
meas tran stop when v(amp)=0.9 fall=4

let found = vector(7)
let found[0] = out_pos
let found[1] = out_neg
let found[2] = out_cm
let found[3] = in_pos
let found[4] = in_neg
let found[5] = start
let found[6] = stop
if vecmax(abs(found)) > 1e98
  echo "error: a measurement found nothing"
  quit 1
end

let gain = (out_pos - out_neg) / (in_pos - in_neg)
let window_ns = (stop - start) * 1e9
let out_pos_mv = out_pos * 1e3
let out_neg_mv = out_neg * 1e3
echo "gain = $&gain"
echo "window_ns = $&window_ns"
echo "out_pos_mv = $&out_pos_mv"
echo "out_neg_mv = $&out_neg_mv"
echo "out_cm = $&out_cm"
.endc
.end
