* refdly: loop reference, ref delayed as fb is after a closing restart
* Each ref edge passes replicas of freqdet's release flop and hold driver,
* the hold net with the dco's hold inverter and hold pair as its load, and
* the retime flop's clock-to-output, so that the first fb edge after a
* closing restart lands on it at every corner.
.subckt refdly ref ref_loop vdd vss

* release flop, clock to q: two clock inverters and the slave stage
xf1 ref f1 vdd vss snp_inv2
xf2 f1 f2 vdd vss snp_inv2
xf3 f2 f vdd vss snp_inv2

* hold driver, as in freqdet
xh1 f f_b vdd vss snp_inv2
xh2 f_b f_hold vdd vss snp_inv8

* hold net load as in the dco: hold inverter and a full hold pair, drains parked
xhinv f_hold f_hold_b vdd vss snp_inv8
xhp f_hold f_hold_b vss vdd vdd vss snp_dco_hold

* retime flop: clock pair, flop and output pair, started by the hold inverter's rise
xrt f_hold_b ref_loop vdd vss snp_div_outrep

* wires: hold net as freqdet, the core and the dco carry it, the others between cells
cw_f_hold_fd f_hold vss {0.3f*cscale*wscale}
cw_f_hold_core f_hold vss {1f*cscale*wscale}
cw_f_hold_dco f_hold vss {0.3f*cscale*wscale}
cw_f_hold_b f_hold_b vss {0.3f*cscale*wscale}
cw_f1 f1 vss {0.3f*cscale*wscale}
cw_f2 f2 vss {0.3f*cscale*wscale}
cw_f f vss {0.3f*cscale*wscale}
cw_f_b f_b vss {0.3f*cscale*wscale}
.ends refdly
