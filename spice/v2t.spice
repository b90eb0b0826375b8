* one detector pair: an auto-zeroed, current-starved inverter on each ramp and a
* comparator that fires when the two inverter outputs cross
.subckt v2t_detector ramp_p ramp_n ta tb thr thr_b ibias out_b vdd vss wt=1 wd=1

* ramp p, threshold pulled down by ta
xccp ramp_p xp sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xctp ta xp sky130_fd_pr__cap_mim_m3_1 w={wt} l={wt}
xcdp xp vss sky130_fd_pr__cap_mim_m3_1 w={wd} l={wd}
xazp xp thr_b yp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lvt, the trip point sits near 0.85 V at the slow corner
xdzp xp thr xp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-width dummy takes back the switch's charge
xm1p yp xp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain of about 4 against the diode below
xdp yp yp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ keeps the output linear over the common-mode errors of the ramps
xm2p yp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the bias diode's current

* ramp n, threshold pushed up by tb
xccn ramp_n xn sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xctn tb xn sky130_fd_pr__cap_mim_m3_1 w={wt} l={wt}
xcdn xn vss sky130_fd_pr__cap_mim_m3_1 w={wd} l={wd}
xazn xn thr_b yn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdzn xn thr xn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1n yn xn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn yn yn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm2n yn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator, lvt pmos inputs, z falls when yp drops below yn
xtail tl ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma za yp tl tl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb z yn tl tl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd za za vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm z za vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror held off until the thresholds are in, so z stays high while the inputs balance
xclamp za thr_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
* z swings only up to the comparator's tail node (1 V at the fast corner), so the first
* inverter is skewed to switch near 0.5 V.
xb1n w z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p w z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2n out_b w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2p out_b w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends v2t_detector

.subckt v2t ramp_p ramp_n c0 c1 c2 c3 c4 ch rst rst_b thr thr_b ibias stop_b start_b vdd vss

* fixed ramp capacitors
* Kept small against the bank, so that the 32 codes move the window from about 0.6 to
* 1.4 times its code-16 length and the gain by more than 16% either way.
xclp ramp_p vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcln ramp_n vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* trim bank p, one 8 fF unit a code step, the half step from two units in series
xbhp ramp_p bmp sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xbmp bmp bhp sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xb0p ramp_p b0p sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xb1p ramp_p b1p sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 m=2
xb2p ramp_p b2p sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 m=4
xb3p ramp_p b3p sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 m=8
xb4p ramp_p b4p sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 m=16
xshp bhp ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs0p b0p c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1p b1p c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2p b2p c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs3p b3p c3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xs4p b4p c4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* trim bank n
xbhn ramp_n bmn sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xbmn bmn bhn sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xb0n ramp_n b0n sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xb1n ramp_n b1n sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 m=2
xb2n ramp_n b2n sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 m=4
xb3n ramp_n b3n sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 m=8
xb4n ramp_n b4n sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 m=16
xshn bhn ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs0n b0n c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1n b1n c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2n b2n c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs3n b3n c3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xs4n b4n c4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* sampled-supply threshold pair
* each node carries one n and one p junction, so the shorted pair settles at vdd/2
xtap ta rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtad ta vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn tb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbd tb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsn ta thr tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtsp ta thr_b tb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtla ta vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtlb tb vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Start and stop pairs are the same circuit, so their delays cancel. Each pair's
* threshold and balance capacitors add up to the same total on every input.
xstart ramp_p ramp_n ta tb thr thr_b ibias start_b vdd vss v2t_detector wt=1 wd=2.46
xstop ramp_p ramp_n ta tb thr thr_b ibias stop_b vdd vss v2t_detector wt=2.46 wd=1
.ends v2t
