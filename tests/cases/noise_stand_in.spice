* ideal stand-ins for the cells of bench/noise.sp, to check its estimate against known answers
* The including deck sets variant:
*   0  every input known
*   1  the stop detector never comes back to its released difference
*   2  the input plates are never shorted
*   3  every input known, with v2t_flat in place of v2t
*   4  two core drains under other names
* Only the resistors marked as noise sources make noise. Expected figures for variant 0 at 25 C:
*   gain 3, window 10 ns, window_sensitivity 1.0204, load 714.3 fF (15 uA over 21 mV/ns), output
*   1210 fF (1 pF here, 10 fF of wire and 200 fF of next stage), coupling_n 0.6, coupling_p 0.9,
*   step 25 mV, v1 48 mV, v2 150 mV, slopes 12 and 24 mV/ns, ramp load 1750 fF (21 uA over
*   12 mV/ns), detector coupling 0.8 (start) and 0.7 (stop), currents 17.25 uA (core) and 24.75 uA
*   (replica), last batteries 100 fF (core) and 0.16 pF (replica). tests/noise.test derives the
*   noise terms from these values.

* phases: plate short at 26 ns, amplify edge at 26.2 ns, detectors released at 28 ns, core
* window from 30 ns to 40 ns
.subckt phase_gen clk pd cal_en cal_neg stop_b start_b rst rst_b orst orst_b ti ti_b tc tc_b tx tx_b sh sh_b shc shc_b amp amp_b ampr ampr_b thr thr_b hld hld_b cmp_clk crst crst_b cal_neg_b vdd vss
vrst rst vss pwl(0 {vdd} 1n {vdd} 1.1n 0)
vrst_b rst_b vss pwl(0 0 1n 0 1.1n {vdd})
vorst orst vss pwl(0 {vdd} 25n {vdd} 25.1n 0)
vorst_b orst_b vss pwl(0 0 25n 0 25.1n {vdd})
vti ti vss 0
vti_b ti_b vss {vdd}
vtc tc vss 0
vtc_b tc_b vss {vdd}
vtx tx vss 0
vtx_b tx_b vss {vdd}
vsh sh vss pwl(0 0 26.2n 0 26.3n {vdd})
vsh_b sh_b vss pwl(0 {vdd} 26.2n {vdd} 26.3n 0)
vshc shc vss pwl(0 0 26n 0 26.1n {vdd})
vshc_b shc_b vss pwl(0 {vdd} 26n {vdd} 26.1n 0)
vamp amp vss pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
vamp_b amp_b vss pwl(0 {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
vampr ampr vss pwl(0 0 26.2n 0 26.3n {vdd})
vampr_b ampr_b vss pwl(0 {vdd} 26.2n {vdd} 26.3n 0)
vthr thr vss pwl(0 0 28n 0 28.1n {vdd})
vthr_b thr_b vss pwl(0 {vdd} 28n {vdd} 28.1n 0)
vhld hld vss 0
vhld_b hld_b vss {vdd}
vcmp_clk cmp_clk vss 0
vcrst crst vss 0
vcrst_b crst_b vss {vdd}
vcal_neg_b cal_neg_b vss {vdd}
.ends phase_gen

.subckt bias iref pd vbn vbp vcm ibias vdd vss
riref iref vss 10k noisy=0
vvbn vbn vss 0.6
vvbp vbp vss 1.1
vvcm vcm vss 0.9
vibias ibias vss 1.2
.ends bias

* plates 70 mV apart until the short at 26 ns, or never shorted in variant 2
.subckt sampler in_p in_n cal_p cal_n s_p s_n ti ti_b tc tc_b tx tx_b vdd vss
vsp sp vss pwl(0 0.935 26n 0.935 26.1n {abs(variant - 2) < 0.5 ? 0.935 : 0.9})
vsn sn vss pwl(0 0.865 26n 0.865 26.1n {abs(variant - 2) < 0.5 ? 0.865 : 0.9})
rsp sp s_p 100 noisy=0
rsn sn s_n 100 noisy=0
.ends sampler

* Core: gates step by 0.6 (nmos) and 0.9 (pmos) of the plate step through quiet 100 ohm, coupling
* capacitors 600 and 300 fF with 150 and 100 fF more on each gate. Each device's source is held to
* its rail in reset and fed its current after it, never in a frozen copy, whose reset stays off.
* Each drain hangs from its rail through a quiet 1 kohm.
* Batteries 120 fF (spp to snn) and 100 fF (spn to snp), 40 fF from each plate to ground. The
* outputs ramp by 21 mV/ns of difference in the window and hold 210 mV, on 1 pF each, and 100 kohm
* on each output is the channel noise.
.subckt cdl_core s_p s_n out_p out_n vbn vbp vcm rst rst_b orst orst_b sh sh_b amp amp_b vdd vss
vgnp gnp_drive vss pwl(0 0.921 26n 0.921 26.1n {abs(variant - 2) < 0.5 ? 0.921 : 0.9})
vgnn gnn_drive vss pwl(0 0.879 26n 0.879 26.1n {abs(variant - 2) < 0.5 ? 0.879 : 0.9})
vgpp gpp_drive vss pwl(0 0.9315 26n 0.9315 26.1n {abs(variant - 2) < 0.5 ? 0.9315 : 0.9})
vgpn gpn_drive vss pwl(0 0.8685 26n 0.8685 26.1n {abs(variant - 2) < 0.5 ? 0.8685 : 0.9})
rgnp gnp_drive gnp 100 noisy=0
rgnn gnn_drive gnn 100 noisy=0
rgpp gpp_drive gpp 100 noisy=0
rgpn gpn_drive gpn 100 noisy=0
ccnp s_p gnp 600f
ccnn s_n gnn 600f
ccpp s_p gpp 300f
ccpn s_n gpn 300f
cgnp gnp vss 150f
cgnn gnn vss 150f
cgpp gpp vss 100f
cgpn gpn vss 100f

xmnp dnp gnp snp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnn dnn gnn snn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp dpp gpp spp spp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn dpn gpn spn spn sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
rdnp vdd dnp 1k noisy=0
rdnn vdd dnn 1k noisy=0
rdpp dpp vss 1k noisy=0
rdpn dpn vss 1k noisy=0
bnp snp vss i = v(rst) > 0.5*v(vdd) ? v(snp)/1k : (time > 1n ? 12u : 0)
bnn snn vss i = v(rst) > 0.5*v(vdd) ? v(snn)/1k : (time > 1n ? 18u : 0)
bpp vdd spp i = v(rst) > 0.5*v(vdd) ? (v(vdd) - v(spp))/1k : (time > 1n ? 24u : 0)
bpn vdd spn i = v(rst) > 0.5*v(vdd) ? (v(vdd) - v(spn))/1k : (time > 1n ? 15u : 0)
cd1 spp snn 120f
cd2 spn snp 100f
csnp snp vss 40f
csnn snn vss 40f
cspp spp vss 40f
cspn spn vss 40f

vop op vss pwl(0 0.9 30.05n 0.9 40.05n 1.005)
von on vss pwl(0 0.9 30.05n 0.9 40.05n 0.795)
rop op out_p 10 noisy=0
ron on out_n 10 noisy=0
cop out_p vss 1p
con out_n vss 1p
rnoise_p out_p vss 100k
rnoise_n out_n vss 100k
.ends cdl_core

* Replica: gates step by 30 mV (nmos) and 20 mV (pmos) apart at 26.25 ns, 300 and 400 fF each.
* Sources fed as in the core, batteries 200 and 160 fF with 20 fF from each plate. The ramps part
* at 12 mV/ns from 27 ns and at 24 mV/ns from 35 ns, and 20 kohm on each ramp is the channel noise.
.subckt replica ramp_p ramp_n vbn vbp vcm rst rst_b sh sh_b ampr ampr_b vdd vss
vgnp gnp_drive vss pwl(0 0.9 26.2n 0.9 26.3n 0.885)
vgnn gnn_drive vss pwl(0 0.9 26.2n 0.9 26.3n 0.915)
vgpp gpp_drive vss pwl(0 0.9 26.2n 0.9 26.3n 0.89)
vgpn gpn_drive vss pwl(0 0.9 26.2n 0.9 26.3n 0.91)
rgnp gnp_drive gnp 100 noisy=0
rgnn gnn_drive gnn 100 noisy=0
rgpp gpp_drive gpp 100 noisy=0
rgpn gpn_drive gpn 100 noisy=0
cgnp gnp vss 300f
cgnn gnn vss 300f
cgpp gpp vss 400f
cgpn gpn vss 400f

xmnp vdd gnp snp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnn vdd gnn snn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpp vss gpp spp spp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn vss gpn spn spn sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
bnp snp vss i = v(rst) > 0.5*v(vdd) ? v(snp)/1k : (time > 1n ? 18u : 0)
bnn snn vss i = v(rst) > 0.5*v(vdd) ? v(snn)/1k : (time > 1n ? 27u : 0)
bpp vdd spp i = v(rst) > 0.5*v(vdd) ? (v(vdd) - v(spp))/1k : (time > 1n ? 33u : 0)
bpn vdd spn i = v(rst) > 0.5*v(vdd) ? (v(vdd) - v(spn))/1k : (time > 1n ? 21u : 0)
cd1 spp snn 200f
cd2 spn snp 160f
csnp snp vss 20f
csnn snn vss 20f
cspp spp vss 20f
cspn spn vss 20f

vrp rp vss pwl(0 0.9 27n 0.9 35n 0.948 45n 1.068)
vrn rn vss pwl(0 0.9 27n 0.9 35n 0.852 45n 0.732)
rrp rp ramp_p 10 noisy=0
rrn rn ramp_n 10 noisy=0
crp ramp_p vss 1p
crn ramp_n vss 1p
rnoise_p ramp_p vss 20k
rnoise_n ramp_n vss 20k
.ends replica

* Detector pair: inputs apart by coupling times the ramp difference from its value at the release
* (12.12 mV), less the threshold once released, through 1 kohm onto their capacitance. The
* comparator output z takes 1 mS from the input difference into 10 kohm and its capacitance.
.subckt stand_in_detector ramp_p ramp_n thr vdd vss coupling=0.8 threshold=48m cx=80f cz=10f
bxp xp_drive vss v = 0.6 + 0.5*coupling*(v(ramp_p) - v(ramp_n) - 12.12m - (v(thr) > 0.5*v(vdd) ? threshold : 0))
bxn xn_drive vss v = 0.6 - 0.5*coupling*(v(ramp_p) - v(ramp_n) - 12.12m - (v(thr) > 0.5*v(vdd) ? threshold : 0))
rxp xp_drive xp 1k
rxn xn_drive xn 1k
cxp xp vss {cx}
cxn xn vss {cx}
gz vss z xp xn 1m
rz z vss 10k
cz z vss {cz}
.ends stand_in_detector

.subckt v2t ramp_p ramp_n c0 c1 c2 c3 c4 ch rst rst_b thr thr_b ibias stop_b start_b vdd vss
xstart ramp_p ramp_n thr vdd vss stand_in_detector coupling=0.8 threshold=48m cx=80f cz=10f
xstop ramp_p ramp_n thr vdd vss stand_in_detector coupling=0.7 threshold={abs(variant - 1) < 0.5 ? 10 : 150m} cx=120f cz=15f
rstart start_b vdd 1meg noisy=0
rstop stop_b vdd 1meg noisy=0
.ends v2t

* the same v2t flat, with its nets named as in an extraction (xstart_xp), for variant 3
.subckt v2t_flat ramp_p ramp_n c0 c1 c2 c3 c4 ch rst rst_b thr thr_b ibias stop_b start_b vdd vss
bxstart_xp xstart_xp_drive vss v = 0.6 + 0.4*(v(ramp_p) - v(ramp_n) - 12.12m - (v(thr) > 0.5*v(vdd) ? 48m : 0))
bxstart_xn xstart_xn_drive vss v = 0.6 - 0.4*(v(ramp_p) - v(ramp_n) - 12.12m - (v(thr) > 0.5*v(vdd) ? 48m : 0))
rxstart_xp xstart_xp_drive xstart_xp 1k
rxstart_xn xstart_xn_drive xstart_xn 1k
cxstart_xp xstart_xp vss 80f
cxstart_xn xstart_xn vss 80f
gxstart_z vss xstart_z xstart_xp xstart_xn 1m
rxstart_z xstart_z vss 10k
cxstart_z xstart_z vss 10f
bxstop_xp xstop_xp_drive vss v = 0.6 + 0.35*(v(ramp_p) - v(ramp_n) - 12.12m - (v(thr) > 0.5*v(vdd) ? 150m : 0))
bxstop_xn xstop_xn_drive vss v = 0.6 - 0.35*(v(ramp_p) - v(ramp_n) - 12.12m - (v(thr) > 0.5*v(vdd) ? 150m : 0))
rxstop_xp xstop_xp_drive xstop_xp 1k
rxstop_xn xstop_xn_drive xstop_xn 1k
cxstop_xp xstop_xp vss 120f
cxstop_xn xstop_xn vss 120f
gxstop_z vss xstop_z xstop_xp xstop_xn 1m
rxstop_z xstop_z vss 10k
cxstop_z xstop_z vss 15f
rstart start_b vdd 1meg noisy=0
rstop stop_b vdd 1meg noisy=0
.ends v2t_flat

.subckt strongarm out_p out_n tgt_p tgt_n cal_neg cal_neg_b rst rst_b hld hld_b cmp_clk vcm cmp vdd vss
rcmp cmp vss 1meg noisy=0
.ends strongarm
