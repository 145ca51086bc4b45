* SNIPE feedback divider, N = 8..15, clk_sd = clk/4
.subckt divider clk n0 n1 n2 n3 restart fb_div clk_sd vdd vss

* clock input and restart
xckin clk ck vdd vss snp_div_buf
xrst restart rst rstb vdd vss snp_div_ckgen

* 2/3 prescaler, a = 1 and b = 0 while restart is high
xpa da ck ab vdd vss snp_div_tspc
xpb db ck b vdd vss snp_div_tspc
xpl ab b m rstb a da db vdd vss snp_div_psclogic

* swallow counter on b, set to c = 0 while restart is high
xcg b cck cckb vdd vss snp_div_ckgen
xc0 d0 cck cckb rst rstb q0 vdd vss snp_div_dffs
xc1 d1 cck cckb rst rstb q1 vdd vss snp_div_dffs
xc2 d2 cck cckb rst rstb q2 vdd vss snp_div_dffs
xnx q0 q1 q2 zq b n0 n1 n2 n3 d0 d1 d2 dl dz dout vdd vss snp_div_next

* m and zq are latched while b is high, so the prescaler decision and the output flop see
* the count from before the b edge, two clk periods after it settled
xlm dl cck cckb m vdd vss snp_div_latch
xlz dz cck cckb zq vdd vss snp_div_latch

* output flop on the full-rate clock
xpo dout ck fbp vdd vss snp_div_tspc
xob fbp fb_div vdd vss snp_div_buf

* clk_sd
xs1 s1 ck s1 vdd vss snp_div_tspc
xs1b s1 s1ck vdd vss snp_div_buf
xs2 s2 s1ck s2 vdd vss snp_div_tspc
xs2b s2 clk_sd vdd vss snp_div_buf

* wires between cells
cw_ck ck vss {0.3f*cscale*wscale}
cw_rst rst vss {0.3f*cscale*wscale}
cw_rstb rstb vss {0.3f*cscale*wscale}
cw_da da vss {0.3f*cscale*wscale}
cw_db db vss {0.3f*cscale*wscale}
cw_ab ab vss {0.3f*cscale*wscale}
cw_a a vss {0.3f*cscale*wscale}
cw_b b vss {0.3f*cscale*wscale}
cw_m m vss {0.3f*cscale*wscale}
cw_cck cck vss {0.3f*cscale*wscale}
cw_cckb cckb vss {0.3f*cscale*wscale}
cw_q0 q0 vss {0.3f*cscale*wscale}
cw_q1 q1 vss {0.3f*cscale*wscale}
cw_q2 q2 vss {0.3f*cscale*wscale}
cw_d0 d0 vss {0.3f*cscale*wscale}
cw_d1 d1 vss {0.3f*cscale*wscale}
cw_d2 d2 vss {0.3f*cscale*wscale}
cw_dl dl vss {0.3f*cscale*wscale}
cw_dz dz vss {0.3f*cscale*wscale}
cw_zq zq vss {0.3f*cscale*wscale}
cw_dout dout vss {0.3f*cscale*wscale}
cw_fbp fbp vss {0.3f*cscale*wscale}
cw_s1 s1 vss {0.3f*cscale*wscale}
cw_s1ck s1ck vss {0.3f*cscale*wscale}
cw_s2 s2 vss {0.3f*cscale*wscale}
.ends divider
