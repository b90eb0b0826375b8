.subckt cdl_core s_p s_n out_p out_n vbn vbp vcm rst rst_b orst orst_b sh sh_b amp amp_b vdd vss

* gate coupling capacitors
xccnp s_p gnp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccpp s_p gpp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccnn s_n gnn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccpn s_n gpn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* bias plates
* The input plates track through the coupling capacitors into these switches, so they are sized
* for the plates' settling in the slow corner as much as for the gates' own reset.
xbnp gnp rst vbn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.7 kohm at vbn in ss, 1.7 V, -20 C
xbnn gnn rst vbn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbppn gpp rst vbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with xbppp 0.45 kohm at vbp in ss, 1.7 V, -20 C
xbppp gpp rst_b vbp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpnn gpn rst vbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpnp gpn rst_b vbp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input-plate short, one half in a tub on each plate
* Each nfet sits in an isolated p-well, and each tub's deep n-well and n-well ring are tied to
* that plate as well, so only the nfet gates reach vdd while the plates float. The pfets in the
* rings turn on with the nfets and take back the charge that they draw from the plates, which
* would otherwise lift the gates by about 50 mV.
xsha s_p sh s_n s_p sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ with xshb 1 kohm at 0.9 V in ss, 1.7 V, -20 C
xshb s_n sh s_p s_n sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsha_dummy s_p sh_b s_p s_p sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ leaves a kick of +2.3 mV on the gates at typical
xshb_dummy s_n sh_b s_n s_n sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xsha_tub vss s_p sky130_fd_pr__model__parasitic__diode_ps2dn area=43.8 perim=27 $ the drawn deep n-well
xshb_tub vss s_n sky130_fd_pr__model__parasitic__diode_ps2dn area=43.8 perim=27

* pmos n-wells to the substrate, two drawn wells on each source
xwpp vss spp sky130_fd_pr__model__parasitic__diode_pd2nw area=68.5 perim=47.7
xwpn vss spn sky130_fd_pr__model__parasitic__diode_pd2nw area=68.5 perim=47.7

* input pairs
xmnp dnp gnp snp vss sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.6 ps=42.6 $ current for an optimum time on the code-16 window
xmnn dnn gnn snn vss sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.6 ps=42.6
xmpp dpp gpp spp spp sky130_fd_pr__pfet_01v8 w=42 l=0.5 ad=12.18 as=12.18 pd=84.6 ps=84.6
xmpn dpn gpn spn spn sky130_fd_pr__pfet_01v8 w=42 l=0.5 ad=12.18 as=12.18 pd=84.6 ps=84.6

* cross-coupled degeneration and battery
xcd1 spp snn sky130_fd_pr__cap_mim_m3_1 w=20.68 l=20.68 $ optimum gain of about 3 on the loaded outputs
xcd2 spn snp sky130_fd_pr__cap_mim_m3_1 w=20.68 l=20.68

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
* Regular gates at mid-supply have a dead zone at 1.7 V and -20 C, which lets the drains swing
* and couple back into the floating gates. These lvt gates keep every drain within 30 mV of its
* output from 1 ns after the amplify edge in every corner.
xanpn dnp amp out_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with xanpp at most 1.6 kohm in ss, 1.7 V, -20 C, against about 16 uA early in the window
xanpp dnp amp_b out_p vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.90 as=2.90 pd=20.58 ps=20.58
xappn dpp amp out_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xappp dpp amp_b out_p vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.90 as=2.90 pd=20.58 ps=20.58
xannn dnn amp out_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xannp dnn amp_b out_n vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.90 as=2.90 pd=20.58 ps=20.58
xapnn dpn amp out_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xapnp dpn amp_b out_n vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.90 as=2.90 pd=20.58 ps=20.58

* output reset
* All lvt, because the outputs and the next stage's capacitors come back to vcm from 0.1 V above
* it, where a regular pfet is nearly off at ss, 1.7 V, -20 C.
xropn out_p orst vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ with xropp at most 2.7 kohm in ss, 1.7 V, -20 C
xropp out_p orst_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xronn out_n orst vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xronp out_n orst_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends cdl_core
