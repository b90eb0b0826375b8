.subckt cdl_core s_p s_n out_p out_n vbn vbp vcm rst rst_b orst orst_b sh sh_b amp amp_b vdd vss

* gate coupling capacitors
xccnp s_p gnp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccpp s_p gpp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccnn s_n gnn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccpn s_n gpn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* bias plates, the vbp gates on lvt because vbp sits mid-supply
xbnp gnp rst vbn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbnn gnn rst vbn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbppn gpp rst vbp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbppp gpp rst_b vbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpnn gpn rst vbp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpnp gpn rst_b vbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input-plate short, lvt because it switches at mid-supply, and wide so that
* the 1 pF plates meet within 0.1 ns at the slow corner
xshn s_p sh s_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshp s_p sh_b s_n vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* input pairs, weak inversion at about 3 uA
xmnp dnp gnp snp vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmnn dnn gnn snn vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmpp dpp gpp spp spp sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmpn dpn gpn spn spn sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* cross-coupled degeneration and battery
xcd1 spp snn sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
xcd2 spn snp sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1

* common-mode compensation: each pmos drain falls from vdd and each nmos drain rises from
* vss when the amplify switches close, and without these the outputs lost about 60 mV of
* common mode in the first nanoseconds
xkp gnp dpp sky130_fd_pr__cap_mim_m3_1 w=2.678 l=2.678
xkn gnn dpn sky130_fd_pr__cap_mim_m3_1 w=2.678 l=2.678

* battery reset
xrpp spp rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpn spn rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnp snp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnn snn rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drains clamped to their own rails in reset, so no current flows and no charge is remembered
xcnp dnp rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcnn dnn rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcpp dpp rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcpn dpn rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* amplify switches, one a device so that nothing conducts in reset
xanpn dnp amp out_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xanpp dnp amp_b out_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xappn dpp amp out_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xappp dpp amp_b out_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xannn dnn amp out_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xannp dnn amp_b out_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xapnn dpn amp out_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapnp dpn amp_b out_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output reset, lvt to stay on at mid-supply in the slow corner
xropn out_p orst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xropp out_p orst_b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xronn out_n orst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xronp out_n orst_b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cdl_core
