.subckt bias iref pd vbn vbp vcm ibias vdd vss

* power-down
xpdin pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdip pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpass iref pd_b vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffp vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffi ibias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbn, a copy of the core nmos at iref
xn0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* vbp, a copy of the core pmos at 0.7 iref
xn1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.1 as=6.1 pd=42.6 ps=42.6
xp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* detector bias, 0.4 iref into a copy of the comparator tails
xn2 ibias vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 ad=1.86 as=1.86 pd=13.4 ps=13.4
xp1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbi ibias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* vcm at vdd/2 from two equal lvt pmos diodes, 11 uA at typical and still 3.4 uA
* at ss and -20 C, to hold it against the common-mode charge of every output reset
xvs1 vt pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvd1 vcm vcm vt vt sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvd2 vb vb vcm vcm sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvs2 vb pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Half of the vcm capacitance goes to vdd, so that a supply step moves vcm by half of it at
* once, as the diode divider does in the steady state, instead of through the diodes' slow recovery.
xcvm vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcvmd vcm vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends bias
