.subckt phase_gen_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_gen_inv

.subckt phase_gen_nor2 a b y vdd vss wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_gen_nor2

.subckt phase_gen_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
.ends phase_gen_nor3

.subckt phase_gen_nand2 a b y vdd vss wn=0.84 wp=0.84
xna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_gen_nand2

* delay stage, long channel for about 0.1 ns a stage
.subckt phase_gen_dly a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends phase_gen_dly

* slow stage for the detector release, about 1 ns
.subckt phase_gen_lag a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends phase_gen_lag

.subckt phase_gen clk pd cal_en cal_neg stop_b start_b rst rst_b orst orst_b ti ti_b tc tc_b tx tx_b sh sh_b shc shc_b amp amp_b ampr ampr_b thr thr_b hld hld_b cmp_clk crst crst_b cal_neg_b vdd vss

* clock held high in power-down
xck0 clk pd ckb vdd vss phase_gen_nor2
xck1 ckb ck vdd vss phase_gen_inv

* reset, about 0.3 ns after each clock edge
xr1 ck r1 vdd vss phase_gen_inv wn=0.84 wp=1.68
xr4 r1 rst vdd vss phase_gen_inv wn=2 wp=4
xr5 rst rst_b vdd vss phase_gen_inv wn=2 wp=4

* track ends 0.3 ns after reset
xt1 rst t1 vdd vss phase_gen_dly
xt2 t1 t2 vdd vss phase_gen_dly
xt5 rst t2 trk_b vdd vss phase_gen_nor2
xt6 trk_b trk vdd vss phase_gen_inv

* core input plates shorted as soon as tracking ends, so they settle before the core starts
xk4 trk k4 vdd vss phase_gen_dly
xk5 k4 k5 vdd vss phase_gen_dly
xk1 k5 ck shc0 vdd vss phase_gen_nor2
xk2 shc0 shc_b vdd vss phase_gen_inv wn=2 wp=4
xk3 shc_b shc vdd vss phase_gen_inv wn=2 wp=4

* input select
xs1 cal_en cal_en_b vdd vss phase_gen_inv
xs2 cal_neg cal_neg_b vdd vss phase_gen_inv
xs3 trk_b cal_en ti vdd vss phase_gen_nor2 wn=0.84 wp=3.36
xs4 ti ti_b vdd vss phase_gen_inv wn=0.84 wp=1.68
xs5 trk_b cal_en_b cal_neg tc vdd vss phase_gen_nor3
xs6 tc tc_b vdd vss phase_gen_inv
xs7 trk_b cal_en_b cal_neg_b tx vdd vss phase_gen_nor3
xs8 tx tx_b vdd vss phase_gen_inv

* amplify edge 1 ns after the falling clock, cleared by the next rising one
xa1 ck a1 vdd vss phase_gen_dly
xa2 a1 a2 vdd vss phase_gen_dly
xa3 a2 a3 vdd vss phase_gen_dly
xa4 a3 a4 vdd vss phase_gen_dly
xa9 ck a4 sh0 vdd vss phase_gen_nor2
xa10 sh0 sh_b vdd vss phase_gen_inv wn=2 wp=4
xa11 sh_b sh vdd vss phase_gen_inv wn=2 wp=4

* Detector release and thresholds 1.3 to 1.8 ns after the amplify edge, once the replica's
* start transient has passed, so the stored trip points do not hold it. Cleared with sh.
xd1 sh d1 vdd vss phase_gen_lag
xd2 d1 d2 vdd vss phase_gen_lag
xd3 d2 d2_b vdd vss phase_gen_inv
xd4 sh_b d2_b thr0 vdd vss phase_gen_nor2
xd5 thr0 thr_b vdd vss phase_gen_inv wn=0.84 wp=1.68
xd6 thr_b thr vdd vss phase_gen_inv wn=0.84 wp=1.68

* output reset starts 2 ns after the rising clock
xo1 a4 o1 vdd vss phase_gen_dly
xo2 o1 o2 vdd vss phase_gen_dly
xo3 o2 o3 vdd vss phase_gen_dly
xo4 o3 o4 vdd vss phase_gen_dly
xo5 o4 o5 vdd vss phase_gen_dly
xo6 o5 o6 vdd vss phase_gen_dly
xo7 o6 o7 vdd vss phase_gen_dly
xo9 rst_b o7 orst vdd vss phase_gen_nor2 wn=0.84 wp=3.36
xo10 orst orst_b vdd vss phase_gen_inv wn=0.84 wp=1.68

* start and stop latches, equal paths from the two detectors
xl1 sh_b start_b sst vdd vss phase_gen_nor2
xl2 sst qs qsb vdd vss phase_gen_nor2
xl3 sh_b qsb qs vdd vss phase_gen_nor2
xl4 sh_b stop_b sstp vdd vss phase_gen_nor2
xl5 sstp qt qtb vdd vss phase_gen_nor2
xl6 sh_b qtb qt vdd vss phase_gen_nor2

* core amplify window
xw1 qsb qt amp0 vdd vss phase_gen_nor2
xw2 amp0 amp1 vdd vss phase_gen_inv wn=0.84 wp=1.68
xw3 amp1 amp vdd vss phase_gen_inv wn=2 wp=4
xw4 amp amp_b vdd vss phase_gen_inv wn=2 wp=4

* replica window, from the amplify edge to stop
xr6 sh_b qt ampr0 vdd vss phase_gen_nor2
xr7 ampr0 ampr1 vdd vss phase_gen_inv wn=0.84 wp=1.68
xr8 ampr1 ampr vdd vss phase_gen_inv wn=2 wp=4
xr9 ampr ampr_b vdd vss phase_gen_inv wn=2 wp=4

* trim only: hold from stop until just after the next rising clock, strobe at that clock
* After stop the core's drains still slew to their rails for about 10 ns and carry the held
* output with them by about 2% of its value, so the comparator judges the output at the rising
* clock, as the next stage takes it. The strobe and the comparator's plate reset are gated from
* the clk pin, so that ckb and ck, which time the core, carry no extra load. The comparator
* isolates its gates three gates after clk rises, ahead of rst (four gates) and of hld's fall,
* which two delay stages hold back. The arm latch is set by hld and cleared once the clock is
* low with hld low, or outside the trim, so the strobe lasts the clock's high half and the
* comparator precharges in the low half.
xh1 qtb cal_en_b hld0 vdd vss phase_gen_nor2
xh3 hld0 h3 vdd vss phase_gen_dly
xh4 h3 hld vdd vss phase_gen_dly
xh2 hld hld_b vdd vss phase_gen_inv
xm1 clk hld rck vdd vss phase_gen_nor2
xm2 rck cal_en_b armb arm vdd vss phase_gen_nor3
xm3 hld arm armb vdd vss phase_gen_nor2
xm4 clk arm cmp_clk_b vdd vss phase_gen_nand2
xm5 cmp_clk_b cmp_clk vdd vss phase_gen_inv

* Comparator plate reset, trim only, from the output reset to the falling clock. Its nfets open
* two gates after clk falls and its pfets three, about when rst falls (four gates on a heavier
* load). Opened after rst (as on orst), the
* plates took the kick of the released core and replica on vcm as a difference through the
* reset switches' unequal resistance on the 0.99 V and 0.81 V sides (0.5% of the target at
* typical); with the pfets opened first it was 0.7%, and with this order it is about 0.1%.
xq0 clk clk_b vdd vss phase_gen_inv $ minimum, the clk pin's only load on this path
xq1 clk_b orst_b cal_en_b crst vdd vss phase_gen_nor3
xq2 crst crst_b vdd vss phase_gen_inv wn=2 wp=4 $ as rst_b's driver, for the plate switches' 32 fF of gates
.ends phase_gen
