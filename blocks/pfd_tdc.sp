* pfd_tdc: flip-flop PFD, 16-tap inverter-line TDC, sign arbiter
.subckt pfd_tdc ref fb enable tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 tdc8 tdc9 tdc10 tdc11 tdc12 tdc13 tdc14 tdc15 sign vdd vss

* input buffers
xref1 ref ref_b vdd vss snp_inv1
xref2 ref_b ref_ck vdd vss snp_inv2
xfb1 fb fb_b vdd vss snp_inv1
xfb2 fb_b fb_ck vdd vss snp_inv2

* phase-frequency detector
xup ref_ck rst rstb up_q vdd vss snp_tdc_pfd
xdn fb_ck rst rstb dn_q vdd vss snp_tdc_pfd

* sharp up and dn for the start, stop and sign gates
xup1 up_q up_b vdd vss snp_inv2
xup2 up_b up vdd vss snp_inv8
xdn1 dn_q dn_b vdd vss snp_inv2
xdn2 dn_b dn vdd vss snp_inv8

* reset after the sign is taken, or while disabled
xen enable enable_b vdd vss snp_inv1
xdl1 ck dl1 vdd vss snp_inv1
xdl2 dl1 dl2 vdd vss snp_inv1
xdl3 dl2 dl3 vdd vss snp_inv1
xdl4 dl3 ck_sign vdd vss snp_inv1
xdl5 ck_sign dl5 vdd vss snp_inv1
xdl6 dl5 stop_late vdd vss snp_inv1
xrst1 enable_b stop_late rstb vdd vss snp_tdc_nor2
xrst2 rstb rst vdd vss snp_inv1

* start on the earlier edge, sample on the later
xstart up dn line_in vdd vss snp_tdc_nor2
xstop up dn stop_b vdd vss snp_tdc_nand2
xck stop_b ck vdd vss snp_tdc_ckbuf

* delay line, tap 0 unsampled, last tap loaded by a dummy
xt0 line_in t0 vdd vss snp_tdc_tap
xt1 t0 t1 vdd vss snp_tdc_tap
xt2 t1 t2 vdd vss snp_tdc_tap
xt3 t2 t3 vdd vss snp_tdc_tap
xt4 t3 t4 vdd vss snp_tdc_tap
xt5 t4 t5 vdd vss snp_tdc_tap
xt6 t5 t6 vdd vss snp_tdc_tap
xt7 t6 t7 vdd vss snp_tdc_tap
xt8 t7 t8 vdd vss snp_tdc_tap
xt9 t8 t9 vdd vss snp_tdc_tap
xt10 t9 t10 vdd vss snp_tdc_tap
xt11 t10 t11 vdd vss snp_tdc_tap
xt12 t11 t12 vdd vss snp_tdc_tap
xt13 t12 t13 vdd vss snp_tdc_tap
xt14 t13 t14 vdd vss snp_tdc_tap
xt15 t14 t15 vdd vss snp_tdc_tap
xt16 t15 t16 vdd vss snp_tdc_tap
xt17 t16 t17 vdd vss snp_tdc_tap

* sample flops
xs1 t1 ck tdc0 vdd vss snp_tdc_dff
xs2 t2 ck q2 vdd vss snp_tdc_dff
xs3 t3 ck tdc2 vdd vss snp_tdc_dff
xs4 t4 ck q4 vdd vss snp_tdc_dff
xs5 t5 ck tdc4 vdd vss snp_tdc_dff
xs6 t6 ck q6 vdd vss snp_tdc_dff
xs7 t7 ck tdc6 vdd vss snp_tdc_dff
xs8 t8 ck q8 vdd vss snp_tdc_dff
xs9 t9 ck tdc8 vdd vss snp_tdc_dff
xs10 t10 ck q10 vdd vss snp_tdc_dff
xs11 t11 ck tdc10 vdd vss snp_tdc_dff
xs12 t12 ck q12 vdd vss snp_tdc_dff
xs13 t13 ck tdc12 vdd vss snp_tdc_dff
xs14 t14 ck q14 vdd vss snp_tdc_dff
xs15 t15 ck tdc14 vdd vss snp_tdc_dff
xs16 t16 ck q16 vdd vss snp_tdc_dff

* the flop inverts, so even taps (rising when passed) are inverted back
xo1 q2 tdc1 vdd vss snp_inv2
xo3 q4 tdc3 vdd vss snp_inv2
xo5 q6 tdc5 vdd vss snp_inv2
xo7 q8 tdc7 vdd vss snp_inv2
xo9 q10 tdc9 vdd vss snp_inv2
xo11 q12 tdc11 vdd vss snp_inv2
xo13 q14 tdc13 vdd vss snp_inv2
xo15 q16 tdc15 vdd vss snp_inv2

* sign: ref first gives 1
xarb up dn ref_won fb_won vdd vss snp_tdc_mutex
xsign fb_won ck_sign sign vdd vss snp_tdc_dff

* inter-cell wire loads
cw_ref ref vss {0.3f*cscale*wscale}
cw_fb fb vss {0.3f*cscale*wscale}
cw_enable enable vss {0.3f*cscale*wscale}
cw_sign sign vss {0.3f*cscale*wscale}
cw_ref_b ref_b vss {0.3f*cscale*wscale}
cw_ref_ck ref_ck vss {0.3f*cscale*wscale}
cw_fb_b fb_b vss {0.3f*cscale*wscale}
cw_fb_ck fb_ck vss {0.3f*cscale*wscale}
cw_up up vss {0.3f*cscale*wscale}
cw_up_q up_q vss {0.3f*cscale*wscale}
cw_up_b up_b vss {0.3f*cscale*wscale}
cw_dn dn vss {0.3f*cscale*wscale}
cw_dn_q dn_q vss {0.3f*cscale*wscale}
cw_dn_b dn_b vss {0.3f*cscale*wscale}
cw_rst rst vss {0.3f*cscale*wscale}
cw_rstb rstb vss {0.3f*cscale*wscale}
cw_enable_b enable_b vss {0.3f*cscale*wscale}
cw_ck ck vss {0.3f*cscale*wscale}
cw_dl1 dl1 vss {0.3f*cscale*wscale}
cw_dl2 dl2 vss {0.3f*cscale*wscale}
cw_dl3 dl3 vss {0.3f*cscale*wscale}
cw_ck_sign ck_sign vss {0.3f*cscale*wscale}
cw_dl5 dl5 vss {0.3f*cscale*wscale}
cw_stop_late stop_late vss {0.3f*cscale*wscale}
cw_line_in line_in vss {0.3f*cscale*wscale}
cw_stop_b stop_b vss {0.3f*cscale*wscale}
cw_ref_won ref_won vss {0.3f*cscale*wscale}
cw_fb_won fb_won vss {0.3f*cscale*wscale}
cw_t0 t0 vss {0.3f*cscale*wscale}
cw_t1 t1 vss {0.3f*cscale*wscale}
cw_t2 t2 vss {0.3f*cscale*wscale}
cw_t3 t3 vss {0.3f*cscale*wscale}
cw_t4 t4 vss {0.3f*cscale*wscale}
cw_t5 t5 vss {0.3f*cscale*wscale}
cw_t6 t6 vss {0.3f*cscale*wscale}
cw_t7 t7 vss {0.3f*cscale*wscale}
cw_t8 t8 vss {0.3f*cscale*wscale}
cw_t9 t9 vss {0.3f*cscale*wscale}
cw_t10 t10 vss {0.3f*cscale*wscale}
cw_t11 t11 vss {0.3f*cscale*wscale}
cw_t12 t12 vss {0.3f*cscale*wscale}
cw_t13 t13 vss {0.3f*cscale*wscale}
cw_t14 t14 vss {0.3f*cscale*wscale}
cw_t15 t15 vss {0.3f*cscale*wscale}
cw_t16 t16 vss {0.3f*cscale*wscale}
cw_t17 t17 vss {0.3f*cscale*wscale}
cw_q2 q2 vss {0.3f*cscale*wscale}
cw_q4 q4 vss {0.3f*cscale*wscale}
cw_q6 q6 vss {0.3f*cscale*wscale}
cw_q8 q8 vss {0.3f*cscale*wscale}
cw_q10 q10 vss {0.3f*cscale*wscale}
cw_q12 q12 vss {0.3f*cscale*wscale}
cw_q14 q14 vss {0.3f*cscale*wscale}
cw_q16 q16 vss {0.3f*cscale*wscale}
cw_tdc0 tdc0 vss {0.3f*cscale*wscale}
cw_tdc1 tdc1 vss {0.3f*cscale*wscale}
cw_tdc2 tdc2 vss {0.3f*cscale*wscale}
cw_tdc3 tdc3 vss {0.3f*cscale*wscale}
cw_tdc4 tdc4 vss {0.3f*cscale*wscale}
cw_tdc5 tdc5 vss {0.3f*cscale*wscale}
cw_tdc6 tdc6 vss {0.3f*cscale*wscale}
cw_tdc7 tdc7 vss {0.3f*cscale*wscale}
cw_tdc8 tdc8 vss {0.3f*cscale*wscale}
cw_tdc9 tdc9 vss {0.3f*cscale*wscale}
cw_tdc10 tdc10 vss {0.3f*cscale*wscale}
cw_tdc11 tdc11 vss {0.3f*cscale*wscale}
cw_tdc12 tdc12 vss {0.3f*cscale*wscale}
cw_tdc13 tdc13 vss {0.3f*cscale*wscale}
cw_tdc14 tdc14 vss {0.3f*cscale*wscale}
cw_tdc15 tdc15 vss {0.3f*cscale*wscale}
.ends pfd_tdc
