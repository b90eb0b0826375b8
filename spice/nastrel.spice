.subckt nastrel vdd vss clk iref in_p in_n cal_p cal_n tgt_p tgt_n out_p out_n pd c0 c1 c2 c3 c4 ch cal_en cal_neg cmp

xph clk pd cal_en cal_neg stop_b start_b rst rst_b orst orst_b ti ti_b tc tc_b tx tx_b sh sh_b shc shc_b amp amp_b ampr ampr_b thr thr_b hld hld_b cmp_clk crst crst_b cal_neg_b vdd vss phase_gen
xbias iref pd vbn vbp vcm ibias vdd vss bias
xsam in_p in_n cal_p cal_n s_p s_n ti ti_b tc tc_b tx tx_b vdd vss sampler
xcore s_p s_n out_p out_n vbn vbp vcm rst rst_b orst orst_b shc shc_b amp amp_b vdd vss cdl_core
xrep ramp_p ramp_n vbn vbp vcm rst rst_b sh sh_b ampr ampr_b vdd vss replica
xv2t ramp_p ramp_n c0 c1 c2 c3 c4 ch rst rst_b thr thr_b ibias stop_b start_b vdd vss v2t
xcmp out_p out_n tgt_p tgt_n cal_neg cal_neg_b crst crst_b hld hld_b cmp_clk vcm cmp vdd vss strongarm

* estimated wire loads of the blocks not drawn yet
cw_rp ramp_p vss 10f
cw_rn ramp_n vss 10f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_vcm vcm vss 20f
cw_rst rst vss 40f
cw_rstb rst_b vss 40f
cw_sh sh vss 30f
cw_shb sh_b vss 30f
cw_thr thr vss 10f
cw_thrb thr_b vss 10f
cw_stop stop_b vss 5f
cw_start start_b vss 5f
.ends nastrel
