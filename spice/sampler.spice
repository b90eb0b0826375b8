.subckt sampler in_p in_n cal_p cal_n s_p s_n ti ti_b tc tc_b tx tx_b vdd vss

* Each side sits in its own tub: the nfets in an isolated p-well, the dummy pfets in the n-well ring,
* and the deep n-well, all tied to s_p or s_n. Only the gates of the nfet dummies and the small
* main pfets, whose n-well is at vdd, reach the supply while the plates float. Without the body
* effect the lvt nfets also conduct about five times better at 0.935 V in the slow corner.

* residue path
xresidue_pn in_p ti s_p s_p sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 12 time constants of the 1 kohm source and switch in track at ss, 1.7 V, -20 C
xresidue_pp in_p ti_b s_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off at 0.9 V in the slow corner, so kept small for its junction to vdd
xresidue_nn in_n ti s_n s_n sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xresidue_np in_n ti_b s_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* calibration path, straight, as the residue path so that trim and use see one pedestal
xstraight_pn cal_p tc s_p s_p sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xstraight_pp cal_p tc_b s_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstraight_nn cal_n tc s_n s_n sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xstraight_np cal_n tc_b s_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* calibration path, crossed
xcrossed_pn cal_n tx s_p s_p sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcrossed_pp cal_n tx_b s_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossed_nn cal_p tx s_n s_n sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcrossed_np cal_p tx_b s_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* calibration dummy gates
* The nfet dummies of the calibration paths are turned on only in the trim. In normal operation
* tc and tx never switch, and with their gates on tc_b and tx_b the two idle dummies would hold
* twice the residue dummy's gate capacitance from the floating plates to vdd. A latch set by ti
* and reset by tc or tx tells the two apart.
xmode_normal tc tx trim normal vdd vss sampler_nor3
xmode_trim ti normal trim vdd vss sampler_nor2
xgate_straight tc normal straight_dummy vdd vss sampler_nor2 wn=0.84 wp=1.68
xgate_crossed tx normal crossed_dummy vdd vss sampler_nor2 wn=0.84 wp=1.68

* dummies on s_p, half width, as in Design of High-Linearity PVT-Robust Dynamic Amplifier, section 3.3.1
xresidue_dummy_pn s_p ti_b s_p s_p sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xresidue_dummy_pp s_p ti s_p s_p sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xstraight_dummy_pn s_p straight_dummy s_p s_p sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xstraight_dummy_pp s_p tc s_p s_p sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcrossed_dummy_pn s_p crossed_dummy s_p s_p sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcrossed_dummy_pp s_p tx s_p s_p sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* dummies on s_n
xresidue_dummy_nn s_n ti_b s_n s_n sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xresidue_dummy_np s_n ti s_n s_n sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xstraight_dummy_nn s_n straight_dummy s_n s_n sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xstraight_dummy_np s_n tc s_n s_n sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcrossed_dummy_nn s_n crossed_dummy s_n s_n sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcrossed_dummy_np s_n tx s_n s_n sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* tubs to the substrate, a deep n-well of about 12 um by 12 um a side
* The isolated p-well and its deep n-well are both tied to the plate, so their junction carries
* no voltage and only the deep n-well's junction to the substrate loads the plate.
xtub_p vss s_p sky130_fd_pr__model__parasitic__diode_ps2dn area=144 perim=48
xtub_n vss s_n sky130_fd_pr__model__parasitic__diode_ps2dn area=144 perim=48

.ends sampler

.subckt sampler_nor2 a b y vdd vss wn=0.42 wp=0.84
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends sampler_nor2

.subckt sampler_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends sampler_nor3
