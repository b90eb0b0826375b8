.subckt strongarm out_p out_n tgt_p tgt_n cal_neg cal_neg_b rst rst_b hld hld_b cmp_clk vcm cmp vdd vss

* hold sequence
* The right plates freeze on hld itself and the hold switches close four stages later, so the
* freeze never sees the hold switches' channel charge. hld comes at stop and falls just after the
* next rising clock, at which cmp_clk strobes; rst (the plate reset) runs from the output reset to
* the falling clock. All three toggle only during trim, so these chains draw no current in normal
* operation.
xhold_first_n hold_first hld vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets the freeze-to-hold delay at ss
xhold_first_p hold_first hld vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel, as hold_first_n
xhold_second_n hold_second hold_first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xhold_second_p hold_second hold_first vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.15 um pfets leak 48 nA/um at ff, 85 C
xhold_early_n hold_b_late hold_second vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the hold switch and dummy gates
xhold_early_p hold_b_late hold_second vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nfet, low-leakage length
xhold_late_n hold_late hold_b_late vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as hold_early_n
xhold_late_p hold_late hold_b_late vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as hold_early_p

* evaluation clock
* clock_b isolates the gates one stage before clock starts the tail.
xclock_bn clock_b cmp_clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xclock_bp clock_b cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-leakage length
xclock_n clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives tail and precharge gates
xclock_p clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet, low-leakage length

* target select
xstraight_pn tgt_p cal_neg_b target_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with the plate reset, about seven time constants within the reset half at ss
xstraight_pp tgt_p cal_neg target_p vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ carries the 0.99 V side at ss, where the nfet is nearly off
xcrossed_pn tgt_n cal_neg target_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as straight_pn
xcrossed_pp tgt_n cal_neg_b target_p vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as straight_pp
xstraight_nn tgt_n cal_neg_b target_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as straight_pn
xstraight_np tgt_n cal_neg target_n vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as straight_pp
xcrossed_nn tgt_p cal_neg target_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as straight_pn
xcrossed_np tgt_p cal_neg_b target_n vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as straight_pp

* left plates
xreset_pn target_p rst plate_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wider switches inject more level-dependent charge than they gain in settling
xreset_pp target_p rst_b plate_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet for the 0.99 V side
xreset_dummy_pn plate_p rst_b plate_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half width, takes the plate's half of the channel charge
xreset_dummy_pp plate_p rst plate_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half width
xhold_pn out_p hold_late plate_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sized when the strobe came 2 ns after hld, where smaller ones misjudged 0.3 mV at ss
xhold_pp out_p hold_b_late plate_p vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the nfet for the 0.99 V side
xhold_plate_dummy_pn plate_p hold_b_late plate_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half width on each side of the switch
xhold_plate_dummy_pp plate_p hold_late plate_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half width
xhold_out_dummy_pn out_p hold_b_late out_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half width
xhold_out_dummy_pp out_p hold_late out_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half width
xreset_nn target_n rst plate_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as reset_pn
xreset_np target_n rst_b plate_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as reset_pp
xreset_dummy_nn plate_n rst_b plate_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half width
xreset_dummy_np plate_n rst plate_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half width
xhold_nn out_n hold_late plate_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as hold_pn
xhold_np out_n hold_b_late plate_n vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as hold_pp
xhold_plate_dummy_nn plate_n hold_b_late plate_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half width
xhold_plate_dummy_np plate_n hold_late plate_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half width
xhold_out_dummy_nn out_n hold_b_late out_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half width
xhold_out_dummy_np out_n hold_late out_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half width
* The hold switch is weak at ss. Half-width dummies on both sides keep each side's charge balanced
* while it closes and opens. Switch and dummies put about 40 fF on each output in normal operation.

* sampling capacitors and right plates
xsample_p plate_p right_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, as large as the plate reset can settle at ss
xsample_n plate_n right_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xsample_p
xright_pn vcm hld_b right_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, so the freeze moves the floating plates little
xright_pp vcm hld right_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balances part of the nfet's charge
xright_nn vcm hld_b right_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as right_pn
xright_np vcm hld right_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as right_pp
xequalize right_p hld_b right_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears the differential left by the last decision

* gate isolation
* The gates are cut from the plates before the tail starts. Otherwise the tail's common-mode kick
* reaches the plates through hold switches whose resistance differs between the 0.81 V and 0.99 V
* sides, and turns into a differential error of several mV.
xisolate_p right_p clock_b shield_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate follows the right plate within the 2 ns before cmp_clk at ss
xisolate_gate_p shield_p clock_b g_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as isolate_p
xshield_p vcm clock shield_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the middle node so the gate kick cannot reach the plate
xisolate_n right_n clock_b shield_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as isolate_p
xisolate_gate_n shield_n clock_b g_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as isolate_p
xshield_n vcm clock shield_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as shield_p
xgate_p g_p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF keeps the isolated gate from following the tail down
xgate_n g_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as xgate_p

* strongarm
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resolves 0.3 mV within 5 ns at ss
xpair_p drain_p g_p tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 um2 for 1.5 mV threshold sigma of the pair; narrow to limit gate-drain kick
xpair_n drain_n g_n tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as pair_p, own instance for matching
xlatch_pn latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ longer than minimum for matching behind the pair gain
xlatch_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as latch_pn
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as latch_pn
xlatch_np latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as latch_pn
xprecharge_latch_p latch_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 12 ns to precharge
xprecharge_latch_n latch_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xprecharge_drain_p drain_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clears memory of the last decision
xprecharge_drain_n drain_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* sr latch and output
* Inverters load the strongarm outputs, because the latch gates' input capacitance depends on the
* stored state and made the comparator repeat its last decision.
xsense_pn sense_p latch_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsense_pp sense_p latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-leakage length
xsense_nn sense_n latch_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsense_np sense_n latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-leakage length
xset_n1 state sense_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xset_n2 state state_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xset_p1 set_series sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, low-leakage length
xset_p2 state state_b set_series vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xreset_n1 state_b sense_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xreset_n2 state_b state vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xreset_p1 reset_series sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, low-leakage length
xreset_p2 state_b state reset_series vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xbuffer_n cmp state_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one logic input load
xbuffer_p cmp state_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-leakage length

.ends strongarm
