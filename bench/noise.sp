noise estimate, not a periodic noise analysis: noise_uv = sqrt(ktc^2 + amp^2), input-referred, differential

vsup vdd 0 {vdd}
vgnd vss 0 0
btemp temperature 0 v=temper

* bias at 10 uA
iref vdd iref 10u
xbias iref vss vbn vbp vcm ibias vdd vss bias

* one side's input plate, two gate coupling capacitors
vplate plate 0 dc 0 ac 1
xplate_n plate vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xplate_p plate vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* one half of the core frozen in mid-amplification
* The gates are held by sources set to vbn and vbp after the operating point, so the
* bias block's own noise stays out of the drain current, as it does once the plates float.
vgate_n gate_n 0 dc 0.5 ac 1
vgate_p gate_p 0 1.0
vsource_n source_n 0 20m
vsource_p source_p 0 {vdd - 20m}
vdrain drain 0 0.88
xpair_n drain gate_n source_n vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xpair_p drain gate_p source_p source_p sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
hsense sense 0 vdrain 1

.control
set num_threads=1

* constants and results for every plot
* The load is the 200 fF next stage and about 40 fF of the output's own.
setplot const
let window = 10e-9
let load = 240e-15
let gain = 3.0
let probe = 1e6
let figures = vector(7)*0 - 1
let levels = vector(2)

* bias and temperature
op
let found = vector(4)
let found[0] = v(vbn)
let found[1] = v(vbp)
let found[2] = v(vdd)
let found[3] = v(temperature) + 273.15
if vecmin(found) <= 0
  echo "error: no operating point"
  quit 1
end
let figures[0] = v(temperature) + 273.15
let levels[0] = v(vbn)
let levels[1] = v(vbp)
let vbn_op = v(vbn)
let vbp_op = v(vbp)
alter vgate_n dc = $&vbn_op
alter vgate_p dc = $&vbp_op
op
let held = vector(2)
let held[0] = abs(v(gate_n) - levels[0])
let held[1] = abs(v(gate_p) - levels[1])
if vecmax(held) > 1e-5
  echo "error: the gates were not set to vbn and vbp"
  quit 1
end
let figures[1] = i(vsource_n)
let figures[2] = -i(vsource_p)

* one side's coupling capacitance
ac lin 1 $&probe $&probe
let figures[3] = abs(imag(i(vplate)))/(2*pi*probe)

* drain current noise of the half, N and P together, on the window's integrator
* |H|^2 = (t/C_L)^2 sinc^2(pi f t), which gives S t / (2 C_L^2) for a flat S.
* The weight swings every 100 MHz, so the band above 10 MHz is swept linearly.
noise v(sense) vgate_n dec 50 100k 10meg
setplot previous
let f = real(frequency)
let n = length(f)
let w = onoise_spectrum^2*(window/load)^2*(sin(pi*f*window)/(pi*f*window))^2
let figures[4] = mean((w[1,n-1] + w[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n - 1)/2
let figures[5] = onoise_spectrum[n-1]^2

noise v(sense) vgate_n lin 5000 10meg 10g
setplot previous
let f = real(frequency)
let n = length(f)
let w = onoise_spectrum^2*(window/load)^2*(sin(pi*f*window)/(pi*f*window))^2
let figures[6] = mean((w[1,n-1] + w[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n - 1)/2

if vecmin(figures) <= 0
  echo "error: a figure of the estimate is missing"
  quit 1
end

let temperature_k = figures[0]
let c_side = figures[3]
let flat = figures[5]
let side_variance = figures[4] + figures[6]
let ktc_uv = 1e6*sqrt(2*boltz*temperature_k/c_side)
let amp_uv = 1e6*sqrt(2*side_variance)/gain
let amp_flat_uv = 1e6*sqrt(2*flat*window/(2*load^2))/gain
let noise_uv = sqrt(ktc_uv^2 + amp_uv^2)
let drain_n_ua = 1e6*figures[1]
let drain_p_ua = 1e6*figures[2]
let c_side_pf = 1e12*c_side
let flat_pa = 1e12*sqrt(flat)

echo "drain_n_ua = $&drain_n_ua"
echo "drain_p_ua = $&drain_p_ua"
echo "c_side_pf = $&c_side_pf"
echo "flat_pa = $&flat_pa"
echo "ktc_uv = $&ktc_uv"
echo "amp_flat_uv = $&amp_flat_uv"
echo "amp_uv = $&amp_uv"
echo "noise_uv = $&noise_uv"
.endc

.end
