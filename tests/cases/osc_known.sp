* snipe_osc_div known-answer run: fixed codes, 400 ns
.param vdd=0.7 cscale=1 rscale=1 wscale=1

* band 64, fine 60, N 10: T = 250p + 64*1p + 60*0.1p = 320 ps
.model oscdiv snipe_osc_div
Vdd vdd 0 {vdd}
Nosc vss vss vss vss vss vss vdd
+ vss vss vdd vdd vdd vdd vss
+ vss vss vdd vss vdd vss
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb_div clk_sd vdd vss
+ oscdiv t0=250p tband=1p tfine=0.1p tdiv=40p
Vss vss 0 0

* next-stage loads
Cph0 ph0 vss {2f*cscale*wscale}
Cph5 ph5 vss {2f*cscale*wscale}
Cfb fb_div vss {2f*cscale*wscale}
Csd clk_sd vss {2f*cscale*wscale}

.options method=trap
.end
