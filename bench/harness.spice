* whole-circuit harness around nastrel
* the including deck sets vcal and the residue source vres (node res), and drives
* c0..c4, ch, cal_en and cal_neg, from bench/controls.spice or from the trim logic

* Tighter truncation error than the default, with the step bounded at 0.5 ns, keeps the
* gain within 0.1% of a 0.1 ns run at every corner. With a 1 ns bound the start latch
* flipped about 1 ns early at the fast corner.
.option trtol=1

* supply with a series ripple source, reference and clock
vdd vdd_dc 0 {vdd}
vripple vdd vdd_dc pwl(0 0)
iref vdd iref 10u
vclk clkd 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
rclk clkd clk 200
vpd pd 0 0

* residue from 1 kohm per side
* Linear controlled sources, because expression sources made whole-circuit runs
* 14% slower under signoff's start-up settings.
vmid mid 0 0.9
ep inp mid res 0 0.5
en inn mid res 0 -0.5
rp inp in_p 1k
rn inn in_n 1k

* calibration step and its target, 1 kohm per side
vcalp calp 0 {0.9 + vcal/2}
vcaln caln 0 {0.9 - vcal/2}
rcp calp cal_p 1k
rcn caln cal_n 1k
vtgtp tgtp 0 {0.9 + 1.5*vcal}
vtgtn tgtn 0 {0.9 - 1.5*vcal}
rtp tgtp tgt_p 1k
rtn tgtn tgt_n 1k

xdut vdd 0 clk iref in_p in_n cal_p cal_n tgt_p tgt_n out_p out_n pd c0 c1 c2 c3 c4 ch cal_en cal_neg cmp nastrel

* next stage: its sampling switch opens 1 ns after each rising edge and closes
* again at 10 ns, inside the output reset, so its capacitors start each cycle at vcm
vtake take 0 pulse({vdd} 0 1n 100p 100p 8.8n 50n)
vtakeb take_b 0 pulse(0 {vdd} 1n 100p 100p 8.8n 50n)
xsnp out_p take cdac_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspp out_p take_b cdac_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnn out_n take cdac_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn out_n take_b cdac_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp cdac_p 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xln cdac_n 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
