* pfd_tdc linearity: fb swept across ref, one offset per reference cycle
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
.include blocks/pfd_tdc.sp

.param period=3.2n step=3p first=-126p cycles=85
.param ref_rise=0.5n fb_rise={ref_rise+period+first-step}

* supplies
vdd vdd 0 pwl(0 0 200p {vdd})
vss vss 0 0

* ref at 312.5 MHz; fb period longer by one step, so the offset ramps by one step a cycle
vref_src ref_src 0 pwl(0 0 {ref_rise} 0 {ref_rise+15p} {vdd} {ref_rise+period/2} {vdd}
+ {ref_rise+period/2+15p} 0 {period} 0) r=0
vfb_src fb_src 0 pwl(0 0 {fb_rise-period} 0 {fb_rise-period+15p} {vdd} {fb_rise-period/2} {vdd}
+ {fb_rise-period/2+15p} 0 {period+step} 0) r=0
ven_src enable_src 0 pwl(0 0 {ref_rise+1n} 0 {ref_rise+1n+15p} {vdd})
xbuf_ref vss vdd ref_src ref BUFx4_ASAP7_75t_R
xbuf_fb vss vdd fb_src fb BUFx4_ASAP7_75t_R
xbuf_en vss vdd enable_src enable BUFx4_ASAP7_75t_R
cw_ref ref vss {1f*cscale*wscale}
cw_fb fb vss {1f*cscale*wscale}
cw_enable enable vss {1f*cscale*wscale}

xdut ref fb enable tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 tdc8 tdc9 tdc10 tdc11 tdc12 tdc13 tdc14 tdc15 sign vdd vss pfd_tdc

* logic inputs as the load, one kit gate each
xl0 vss vdd tdc0 tdc0_in INVx1_ASAP7_75t_R
xl1 vss vdd tdc1 tdc1_in INVx1_ASAP7_75t_R
xl2 vss vdd tdc2 tdc2_in INVx1_ASAP7_75t_R
xl3 vss vdd tdc3 tdc3_in INVx1_ASAP7_75t_R
xl4 vss vdd tdc4 tdc4_in INVx1_ASAP7_75t_R
xl5 vss vdd tdc5 tdc5_in INVx1_ASAP7_75t_R
xl6 vss vdd tdc6 tdc6_in INVx1_ASAP7_75t_R
xl7 vss vdd tdc7 tdc7_in INVx1_ASAP7_75t_R
xl8 vss vdd tdc8 tdc8_in INVx1_ASAP7_75t_R
xl9 vss vdd tdc9 tdc9_in INVx1_ASAP7_75t_R
xl10 vss vdd tdc10 tdc10_in INVx1_ASAP7_75t_R
xl11 vss vdd tdc11 tdc11_in INVx1_ASAP7_75t_R
xl12 vss vdd tdc12 tdc12_in INVx1_ASAP7_75t_R
xl13 vss vdd tdc13 tdc13_in INVx1_ASAP7_75t_R
xl14 vss vdd tdc14 tdc14_in INVx1_ASAP7_75t_R
xl15 vss vdd tdc15 tdc15_in INVx1_ASAP7_75t_R
xlsign vss vdd sign sign_in INVx1_ASAP7_75t_R
cw_tdc0 tdc0 vss {1f*cscale*wscale}
cw_tdc1 tdc1 vss {1f*cscale*wscale}
cw_tdc2 tdc2 vss {1f*cscale*wscale}
cw_tdc3 tdc3 vss {1f*cscale*wscale}
cw_tdc4 tdc4 vss {1f*cscale*wscale}
cw_tdc5 tdc5 vss {1f*cscale*wscale}
cw_tdc6 tdc6 vss {1f*cscale*wscale}
cw_tdc7 tdc7 vss {1f*cscale*wscale}
cw_tdc8 tdc8 vss {1f*cscale*wscale}
cw_tdc9 tdc9 vss {1f*cscale*wscale}
cw_tdc10 tdc10 vss {1f*cscale*wscale}
cw_tdc11 tdc11 vss {1f*cscale*wscale}
cw_tdc12 tdc12 vss {1f*cscale*wscale}
cw_tdc13 tdc13 vss {1f*cscale*wscale}
cw_tdc14 tdc14 vss {1f*cscale*wscale}
cw_tdc15 tdc15 vss {1f*cscale*wscale}
cw_sign sign vss {1f*cscale*wscale}

.options method=gear trtol=0.3 reltol=1e-4 abstol=1e-10 klu
.tran 20p {ref_rise+(cycles+1.5)*period} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata tdc.txt v(ref) v(fb) v(tdc0) v(tdc1) v(tdc2) v(tdc3) v(tdc4) v(tdc5) v(tdc6) v(tdc7) v(tdc8) v(tdc9) v(tdc10) v(tdc11) v(tdc12) v(tdc13) v(tdc14) v(tdc15) v(sign)
shell python3 $ROOT/lib/snipe_bench.py cpu cpu.txt
.endc
.end
