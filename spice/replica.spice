.subckt replica ramp_p ramp_n vbn vbp vcm rst rst_b sh sh_b ampr ampr_b vdd vss

* sampled-supply step pair
xtan ta rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn tb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xtsn ta sh tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtsp ta sh_b tb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* step capacitors, 5 fF against 0.25 pF a gate for a 30 mV differential step at 1.8 V,
* small against 2 n U_T so that the ramp's slope keeps its temperature law
xcvnp ta gnp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcvpp ta gpp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcvnn tb gnn sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcvpn tb gpn sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* gate totals matched to half the core coupling
xcsnp pl gnp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xcspp pl gpp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xcsnn pl gnn sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xcspn pl gpn sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

* common plate floats in amplification, as the core's shorted input plates do
xpln pl rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplp pl rst_b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias plates, the vbp gates on lvt because vbp sits mid-supply
xbnp gnp rst vbn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbnn gnn rst vbn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbppn gpp rst vbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbppp gpp rst_b vbp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpnn gpn rst vbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpnp gpn rst_b vbp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos n-wells to the substrate, in the ratio of the pairs
xwpp vss spp sky130_fd_pr__model__parasitic__diode_pd2nw area=65 perim=33
xwpn vss spn sky130_fd_pr__model__parasitic__diode_pd2nw area=65 perim=33

* pairs, 0.7 of the core's width
xmnp dnp gnp snp vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.6 ps=30.6
xmnn dnn gnn snn vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.6 ps=30.6
xmpp dpp gpp spp spp sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmpn dpn gpn spn spn sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6

* Batteries of about seven times the core's capacitor at 0.7 of its current, so that the ramp's
* slope falls by less than half from the start threshold to the stop threshold.
* The ramps swing only about four times the step, to keep the output conductance
* of the pairs from bending them.
xcd1 spp snn sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 m=4
xcd2 spn snp sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 m=4

* common-mode compensation, half the core's
xkp gnp dpp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xkn gnn dpn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* battery reset, wide enough to recharge 6 pF to within 0.05 mV in the 25 ns reset at the slow corner
xrpp spp rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrpn spn rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrnp snp rst vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnn snn rst vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* drains clamped to their own rails in reset, so no current flows and no charge is remembered
xcnp dnp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnn dnn rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpp dpp rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpn dpn rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplify switches, lvt gates that stay linear over the ramp's swing at mid-supply
xanpn dnp ampr ramp_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xanpp dnp ampr_b ramp_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xappn dpp ampr ramp_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xappp dpp ampr_b ramp_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xannn dnn ampr ramp_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xannp dnn ampr_b ramp_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xapnn dpn ampr ramp_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapnp dpn ampr_b ramp_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp reset, lvt to stay on at mid-supply in the slow corner
xropn ramp_p rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xropp ramp_p rst_b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xronn ramp_n rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xronp ramp_n rst_b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends replica
