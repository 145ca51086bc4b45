* SNIPE ring DCO: four pseudo-differential stages with coarse and fine banks

.subckt dco band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ hold ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* ring; stage 1 takes its inputs crossed
xs1 ph3 ph7 ph0 ph4 vdd vss snp_dco_stage
xs2 ph0 ph4 ph5 ph1 vdd vss snp_dco_stage
xs3 ph5 ph1 ph2 ph6 vdd vss snp_dco_stage
xs4 ph2 ph6 ph7 ph3 vdd vss snp_dco_stage

* hold pair on stage 1, dummies elsewhere
* ph0 is held low and rises first after release, so it is the divider tap
xhinv hold hold_b vdd vss snp_inv8
xh1 hold hold_b ph0 ph4 vdd vss snp_dco_hold
xh2 vss vdd ph5 ph1 vdd vss snp_dco_hold
xh3 vss vdd ph2 ph6 vdd vss snp_dco_hold
xh4 vss vdd ph7 ph3 vdd vss snp_dco_hold

* banks, one coarse and one fine per node
xc0 band0 band1 band2 band3 band4 band5 band6 ph0 vdd vss snp_dco_coarse
xc1 band0 band1 band2 band3 band4 band5 band6 ph1 vdd vss snp_dco_coarse
xc2 band0 band1 band2 band3 band4 band5 band6 ph2 vdd vss snp_dco_coarse
xc3 band0 band1 band2 band3 band4 band5 band6 ph3 vdd vss snp_dco_coarse
xc4 band0 band1 band2 band3 band4 band5 band6 ph4 vdd vss snp_dco_coarse
xc5 band0 band1 band2 band3 band4 band5 band6 ph5 vdd vss snp_dco_coarse
xc6 band0 band1 band2 band3 band4 band5 band6 ph6 vdd vss snp_dco_coarse
xc7 band0 band1 band2 band3 band4 band5 band6 ph7 vdd vss snp_dco_coarse
xf0 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ph0 vdd vss snp_dco_fine
xf1 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ph1 vdd vss snp_dco_fine
xf2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ph2 vdd vss snp_dco_fine
xf3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ph3 vdd vss snp_dco_fine
xf4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ph4 vdd vss snp_dco_fine
xf5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ph5 vdd vss snp_dco_fine
xf6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ph6 vdd vss snp_dco_fine
xf7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ph7 vdd vss snp_dco_fine

* inter-cell wire loads
Cw_ph0 ph0 vss {0.3f*cscale*wscale}
Cw_ph1 ph1 vss {0.3f*cscale*wscale}
Cw_ph2 ph2 vss {0.3f*cscale*wscale}
Cw_ph3 ph3 vss {0.3f*cscale*wscale}
Cw_ph4 ph4 vss {0.3f*cscale*wscale}
Cw_ph5 ph5 vss {0.3f*cscale*wscale}
Cw_ph6 ph6 vss {0.3f*cscale*wscale}
Cw_ph7 ph7 vss {0.3f*cscale*wscale}
Cw_hold hold vss {0.3f*cscale*wscale}
Cw_hold_b hold_b vss {0.3f*cscale*wscale}
Cw_band0 band0 vss {0.3f*cscale*wscale}
Cw_band1 band1 vss {0.3f*cscale*wscale}
Cw_band2 band2 vss {0.3f*cscale*wscale}
Cw_band3 band3 vss {0.3f*cscale*wscale}
Cw_band4 band4 vss {0.3f*cscale*wscale}
Cw_band5 band5 vss {0.3f*cscale*wscale}
Cw_band6 band6 vss {0.3f*cscale*wscale}
Cw_fine0 fine0 vss {0.3f*cscale*wscale}
Cw_fine1 fine1 vss {0.3f*cscale*wscale}
Cw_fine2 fine2 vss {0.3f*cscale*wscale}
Cw_fine3 fine3 vss {0.3f*cscale*wscale}
Cw_fine4 fine4 vss {0.3f*cscale*wscale}
Cw_fine5 fine5 vss {0.3f*cscale*wscale}
Cw_fine6 fine6 vss {0.3f*cscale*wscale}
.ends dco
