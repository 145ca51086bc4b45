* SNIPE PLL core: every analog block, lane loads and wires between blocks
.subckt pll_core ref band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ n0 n1 n2 n3 arm mode close enable phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ fb fb_div tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 tdc8 tdc9 tdc10 tdc11 tdc12 tdc13 tdc14 tdc15
+ sign fast in_window valid clk_sd vdd vss

* oscillator
xdco band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ hold ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss dco

* phase buffers into the lane loads
xpb0 ph0 phase0 vdd vss phbuf
xpb1 ph1 phase1 vdd vss phbuf
xpb2 ph2 phase2 vdd vss phbuf
xpb3 ph3 phase3 vdd vss phbuf
xpb4 ph4 phase4 vdd vss phbuf
xpb5 ph5 phase5 vdd vss phbuf
xpb6 ph6 phase6 vdd vss phbuf
xpb7 ph7 phase7 vdd vss phbuf
Clane0 phase0 vss {200f*cscale}
Clane1 phase1 vss {200f*cscale}
Clane2 phase2 vss {200f*cscale}
Clane3 phase3 vss {200f*cscale}
Clane4 phase4 vss {200f*cscale}
Clane5 phase5 vss {200f*cscale}
Clane6 phase6 vss {200f*cscale}
Clane7 phase7 vss {200f*cscale}

* divider and retime on ph0
* fb_div rises 55 to 120 ps after ph0 edge N - 1 (ff to ss) and falls as long after
* edge N, which samples it
xdiv ph0 n0 n1 n2 n3 restart fb_div clk_sd vdd vss divider
xrt fb_div ph0 fb vdd vss retime

* matching loads on the other phases
xdd1 ph1 vdd vss snp_div_dummy
xdd2 ph2 vdd vss snp_div_dummy
xdd3 ph3 vdd vss snp_div_dummy
xdd4 ph4 vdd vss snp_div_dummy
xdd5 ph5 vdd vss snp_div_dummy
xdd6 ph6 vdd vss snp_div_dummy
xdd7 ph7 vdd vss snp_div_dummy
xrd1 ph1 vdd vss snp_div_rtdummy
xrd2 ph2 vdd vss snp_div_rtdummy
xrd3 ph3 vdd vss snp_div_rtdummy
xrd4 ph4 vdd vss snp_div_rtdummy
xrd5 ph5 vdd vss snp_div_rtdummy
xrd6 ph6 vdd vss snp_div_rtdummy
xrd7 ph7 vdd vss snp_div_rtdummy

* loop reference, phase detector and frequency detector
xpfd ref_loop fb enable tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 tdc8 tdc9 tdc10 tdc11 tdc12 tdc13
+ tdc14 tdc15 sign vdd vss pfd_tdc
xfd ref fb_div fb arm mode close ref_loop restart hold fast in_window valid vdd vss freqdet
xlr ref ref_loop vdd vss refdly

* wires between blocks
Cw_ph0 ph0 vss {1f*cscale*wscale}
Cw_ph1 ph1 vss {1f*cscale*wscale}
Cw_ph2 ph2 vss {1f*cscale*wscale}
Cw_ph3 ph3 vss {1f*cscale*wscale}
Cw_ph4 ph4 vss {1f*cscale*wscale}
Cw_ph5 ph5 vss {1f*cscale*wscale}
Cw_ph6 ph6 vss {1f*cscale*wscale}
Cw_ph7 ph7 vss {1f*cscale*wscale}
Cw_phase0 phase0 vss {1f*cscale*wscale}
Cw_phase1 phase1 vss {1f*cscale*wscale}
Cw_phase2 phase2 vss {1f*cscale*wscale}
Cw_phase3 phase3 vss {1f*cscale*wscale}
Cw_phase4 phase4 vss {1f*cscale*wscale}
Cw_phase5 phase5 vss {1f*cscale*wscale}
Cw_phase6 phase6 vss {1f*cscale*wscale}
Cw_phase7 phase7 vss {1f*cscale*wscale}
Cw_ref ref vss {1f*cscale*wscale}
Cw_ref_loop ref_loop vss {1f*cscale*wscale}
Cw_hold hold vss {1f*cscale*wscale}
Cw_restart restart vss {1f*cscale*wscale}
Cw_fb_div fb_div vss {1f*cscale*wscale}
Cw_fb fb vss {1f*cscale*wscale}
Cw_clk_sd clk_sd vss {1f*cscale*wscale}
Cw_arm arm vss {1f*cscale*wscale}
Cw_mode mode vss {1f*cscale*wscale}
Cw_close close vss {1f*cscale*wscale}
Cw_enable enable vss {1f*cscale*wscale}
Cw_band0 band0 vss {1f*cscale*wscale}
Cw_band1 band1 vss {1f*cscale*wscale}
Cw_band2 band2 vss {1f*cscale*wscale}
Cw_band3 band3 vss {1f*cscale*wscale}
Cw_band4 band4 vss {1f*cscale*wscale}
Cw_band5 band5 vss {1f*cscale*wscale}
Cw_band6 band6 vss {1f*cscale*wscale}
Cw_fine0 fine0 vss {1f*cscale*wscale}
Cw_fine1 fine1 vss {1f*cscale*wscale}
Cw_fine2 fine2 vss {1f*cscale*wscale}
Cw_fine3 fine3 vss {1f*cscale*wscale}
Cw_fine4 fine4 vss {1f*cscale*wscale}
Cw_fine5 fine5 vss {1f*cscale*wscale}
Cw_fine6 fine6 vss {1f*cscale*wscale}
Cw_n0 n0 vss {1f*cscale*wscale}
Cw_n1 n1 vss {1f*cscale*wscale}
Cw_n2 n2 vss {1f*cscale*wscale}
Cw_n3 n3 vss {1f*cscale*wscale}
Cw_tdc0 tdc0 vss {1f*cscale*wscale}
Cw_tdc1 tdc1 vss {1f*cscale*wscale}
Cw_tdc2 tdc2 vss {1f*cscale*wscale}
Cw_tdc3 tdc3 vss {1f*cscale*wscale}
Cw_tdc4 tdc4 vss {1f*cscale*wscale}
Cw_tdc5 tdc5 vss {1f*cscale*wscale}
Cw_tdc6 tdc6 vss {1f*cscale*wscale}
Cw_tdc7 tdc7 vss {1f*cscale*wscale}
Cw_tdc8 tdc8 vss {1f*cscale*wscale}
Cw_tdc9 tdc9 vss {1f*cscale*wscale}
Cw_tdc10 tdc10 vss {1f*cscale*wscale}
Cw_tdc11 tdc11 vss {1f*cscale*wscale}
Cw_tdc12 tdc12 vss {1f*cscale*wscale}
Cw_tdc13 tdc13 vss {1f*cscale*wscale}
Cw_tdc14 tdc14 vss {1f*cscale*wscale}
Cw_tdc15 tdc15 vss {1f*cscale*wscale}
Cw_sign sign vss {1f*cscale*wscale}
Cw_fast fast vss {1f*cscale*wscale}
Cw_in_window in_window vss {1f*cscale*wscale}
Cw_valid valid vss {1f*cscale*wscale}
.ends pll_core
