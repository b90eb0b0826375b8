.subckt sampler in_p in_n cal_p cal_n s_p s_n ti ti_b tc tc_b tx tx_b vdd vss

* Every nfet sits in an isolated p-well (deep n-well at vdd) tied to its own s_p or s_n. Without the
* body effect the lvt device conducts four times better at 0.935 V at ss, 1.7 V, -20 C, and its
* resistance varies by 1.5x over the input range instead of 2.6x.
* The p-well junction (about 75 fF per side) is left out, because the kit's parasitic diode models
* leak about 7 uS per 150 um2 to ground in ngspice.

* residue path
xresidue_pn in_p ti s_p s_p sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12.9 time constants of the 1 kohm source and switch in track at ss, minimum l
xresidue_pp in_p ti_b s_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ flattens ron at tt and ff, wider only adds load at ss
xresidue_nn in_n ti s_n s_n sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xresidue_pn
xresidue_np in_n ti_b s_n vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xresidue_pp

* calibration path, straight
xstraight_pn cal_p tc s_p s_p sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the residue path, so trim and use see one pedestal
xstraight_pp cal_p tc_b s_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the residue path
xstraight_nn cal_n tc s_n s_n sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the residue path
xstraight_np cal_n tc_b s_n vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the residue path

* calibration path, crossed
xcrossed_pn cal_n tx s_p s_p sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the residue path
xcrossed_pp cal_n tx_b s_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the residue path
xcrossed_nn cal_p tx s_n s_n sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the residue path
xcrossed_np cal_p tx_b s_n vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the residue path

* dummies on s_p
* The opening gate sends more than half of its channel charge to the 1 pF side, so the half-width
* dummies leave a common-mode step of about -8 mV at tt.
xresidue_dummy_pn s_p ti_b s_p s_p sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half width, as in Design of High-Linearity PVT-Robust Dynamic Amplifier, section 3.3.1
xresidue_dummy_pp s_p ti s_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half width
xstraight_dummy_pn s_p tc_b s_p s_p sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half width
xstraight_dummy_pp s_p tc s_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half width
xcrossed_dummy_pn s_p tx_b s_p s_p sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half width
xcrossed_dummy_pp s_p tx s_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half width

* dummies on s_n
xresidue_dummy_nn s_n ti_b s_n s_n sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half width
xresidue_dummy_np s_n ti s_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half width
xstraight_dummy_nn s_n tc_b s_n s_n sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half width
xstraight_dummy_np s_n tc s_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half width
xcrossed_dummy_nn s_n tx_b s_n s_n sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half width
xcrossed_dummy_np s_n tx s_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half width

.ends sampler
