.subckt v2t ramp_p ramp_n c0 c1 c2 c3 c4 ch rst rst_b sh sh_b ibias stop_b start_b vdd vss

* ramp capacitors, the replica's load
xclp ramp_p vss sky130_fd_pr__cap_mim_m3_1 w=12.0 l=12.0 m=1
xcln ramp_n vss sky130_fd_pr__cap_mim_m3_1 w=12.0 l=12.0 m=1

* trim bank p, unit 2.65 fF, two units a code
xbhp ramp_p bhp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xb0p ramp_p b0p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xb1p ramp_p b1p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xb2p ramp_p b2p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xb3p ramp_p b3p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xb4p ramp_p b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xshp bhp ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs0p b0p c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1p b1p c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2p b2p c2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xs3p b3p c3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xs4p b4p c4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02

* trim bank n
xbhn ramp_n bhn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xb0n ramp_n b0n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xb1n ramp_n b1n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xb2n ramp_n b2n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xb3n ramp_n b3n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xb4n ramp_n b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xshn bhn ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs0n b0n c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1n b1n c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2n b2n c2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xs3n b3n c3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xs4n b4n c4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02

* sampled-supply threshold pair
* each node carries one n and one p junction, so the shorted pair settles at vdd/2
xtap ta rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtad ta vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn tb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbd tb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsn ta sh tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtsp ta sh_b tb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtla ta vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
xtlb tb vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1

* stop detector on the falling ramp, kicked up by tb
xcdm ramp_n xm sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 m=1
xctm tb xm sky130_fd_pr__cap_mim_m3_1 w=4.069 l=4.069 m=1
xazmn xm rst ym vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xazmp xm rst_b ym vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1m ym xm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2m ym ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3m stop_b ym vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4m stop_b ym vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* start copy on the rising ramp, kicked down by ta
xcdc ramp_p xc sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 m=1
xctc ta xc sky130_fd_pr__cap_mim_m3_1 w=4.069 l=4.069 m=1
xazcn xc rst yc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xazcp xc rst_b yc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1c yc xc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c yc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3c start_b yc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4c start_b yc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends v2t
