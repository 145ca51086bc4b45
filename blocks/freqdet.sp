* freqdet: release sequencer, one-cycle frequency race, lock window
.subckt freqdet ref fb_div fb arm mode restart hold fast in_window valid vdd vss

* release: restart at edge k, hold at k+1, both fall at k+2
xq1 ref arm q1 vdd vss snp_fd_dff
xq2 ref q1 q2 vdd vss snp_fd_dff
xrs1 q1 q2 restart_b vdd vss snp_fd_nor2
xrs2 restart_b restart vdd vss snp_fd_inv4
xhd1 q2 hold_b vdd vss snp_inv2
xhd2 hold_b hold vdd vss snp_inv8

* race, reference side: replicas of the release flop, hold driver,
* hold device and ring node, divider input and output stages and feedback
* toggle, each loaded as its original
xrf ref q2 f vdd vss snp_fd_dff
* q2's restart NOR input
xrfn vss f f_nor vdd vss snp_fd_nor2
xrh1 f f_b vdd vss snp_inv2
xrh2 f_b f_hold vdd vss snp_inv8
xrst f_hold f_tap vdd vss snp_fd_start
xrdv f_tap f_div vdd vss snp_div_outrep
* the retime flop's 1-fin input inverter on fb_div
xrdl f_div f_div_rt vdd vss snp_inv1
xrtg f_div vdd restart f_half vdd vss snp_fd_dffr
xrb1 f_half f_half_b vdd vss snp_inv2
xrb2 f_half_b race_ref vdd vss snp_inv2

* race, feedback side: first fb_div edge after release
xbtg fb_div vdd restart b_half vdd vss snp_fd_dffr
xbb1 b_half b_half_b vdd vss snp_inv2
xbb2 b_half_b race_fb vdd vss snp_inv2

* sign: the arbiter passes the first rising input; each output is held
* in a flop until restart, as the arbiter lets go when an input falls
xarb race_ref race_fb ref_won fb_won vdd vss snp_tdc_mutex
xwf fb_won vdd restart fast vdd vss snp_fd_dffr
* the same flop on ref_won, so both outputs carry one load
xwr ref_won vdd restart ref_first vdd vss snp_fd_dffr

* valid once either flop is set, always in window mode
xdn1 ref_first fast done_b vdd vss snp_fd_nor2
xdn2 done_b done vdd vss snp_inv2
xvl1 mode done valid_b vdd vss snp_fd_nor2
xvl2 valid_b valid vdd vss snp_inv2

* window: early flop sees fb delayed by W, late flop sees ref delayed by W;
* the matched stages cancel the inverter delays so W is the RC alone, and
* the fb buffer matches the gate on the reference side
xwg1 ref mode window_ck_b vdd vss snp_fd_nand2
xwg2 window_ck_b window_ck vdd vss snp_inv2
xwc0 window_ck early_ck vdd vss snp_fd_wmatch
xwcw window_ck late_ck vdd vss snp_fd_wdelay
xwb1 fb fb_b vdd vss snp_inv2
xwb2 fb_b fb_buf vdd vss snp_inv1
xwd0 fb_buf late_d vdd vss snp_fd_wmatch
xwdw fb_buf early_d vdd vss snp_fd_wdelay
xearly early_ck early_d early early_b early_done vdd vss snp_fd_saff
xlate late_ck late_d late late_b late_done vdd vss snp_fd_saff
xinw early late_b in_window vdd vss snp_fd_nor2

* inter-cell wire loads
cw_ref ref vss {0.3f*cscale*wscale}
cw_fb_div fb_div vss {0.3f*cscale*wscale}
cw_fb fb vss {0.3f*cscale*wscale}
cw_arm arm vss {0.3f*cscale*wscale}
cw_mode mode vss {0.3f*cscale*wscale}
cw_restart restart vss {0.3f*cscale*wscale}
cw_hold hold vss {0.3f*cscale*wscale}
cw_fast fast vss {0.3f*cscale*wscale}
cw_in_window in_window vss {0.3f*cscale*wscale}
cw_valid valid vss {0.3f*cscale*wscale}
cw_q1 q1 vss {0.3f*cscale*wscale}
cw_q2 q2 vss {0.3f*cscale*wscale}
cw_restart_b restart_b vss {0.3f*cscale*wscale}
cw_hold_b hold_b vss {0.3f*cscale*wscale}
cw_f f vss {0.3f*cscale*wscale}
* q2's load by the replica flop's data pin: its wire, diffusion and off transmission gate
cw_f_dpin f vss {0.3f*cscale*wscale}
cw_f_b f_b vss {0.3f*cscale*wscale}
cw_f_hold f_hold vss {0.3f*cscale*wscale}
* the hold route's wires: the rig's 1 fF to the dco and the dco's own 0.3 fF
cw_f_hold_route f_hold vss {1.3f*cscale*wscale}
cw_f_tap f_tap vss {0.3f*cscale*wscale}
cw_f_div f_div vss {0.3f*cscale*wscale}
* the fb_div route's wire to the retime flop and freqdet, 1 fF as in the rig
cw_f_div_route f_div vss {1f*cscale*wscale}
cw_f_half f_half vss {0.3f*cscale*wscale}
cw_f_half_b f_half_b vss {0.3f*cscale*wscale}
cw_race_ref race_ref vss {0.3f*cscale*wscale}
cw_b_half b_half vss {0.3f*cscale*wscale}
cw_b_half_b b_half_b vss {0.3f*cscale*wscale}
cw_race_fb race_fb vss {0.3f*cscale*wscale}
cw_fb_won fb_won vss {0.3f*cscale*wscale}
cw_ref_won ref_won vss {0.3f*cscale*wscale}
cw_ref_first ref_first vss {0.3f*cscale*wscale}
cw_done_b done_b vss {0.3f*cscale*wscale}
cw_done done vss {0.3f*cscale*wscale}
cw_valid_b valid_b vss {0.3f*cscale*wscale}
cw_window_ck_b window_ck_b vss {0.3f*cscale*wscale}
cw_window_ck window_ck vss {0.3f*cscale*wscale}
cw_early_ck early_ck vss {0.3f*cscale*wscale}
cw_fb_b fb_b vss {0.3f*cscale*wscale}
cw_fb_buf fb_buf vss {0.3f*cscale*wscale}
cw_late_ck late_ck vss {0.3f*cscale*wscale}
cw_late_d late_d vss {0.3f*cscale*wscale}
cw_early_d early_d vss {0.3f*cscale*wscale}
cw_early early vss {0.3f*cscale*wscale}
cw_late late vss {0.3f*cscale*wscale}
cw_late_b late_b vss {0.3f*cscale*wscale}
.ends
