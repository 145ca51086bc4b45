* pfd_tdc sweep of the model bench: fb swept across ref, one offset per reference cycle
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
.include blocks/pfd_tdc.sp

* first: offset of the first enabled cycle; cycles: enabled cycles; step: offset change a cycle.
* Alone it sweeps -126 to +126 ps; the model bench runs it in parts side by side, each with its
* own values (block_fits, TDC sweep)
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
* enable rises once, 2 ns before the first counted edge, so it comes from its source direct
ren enable_src enable {50*rscale}
xbuf_ref vss vdd ref_src ref BUFx4_ASAP7_75t_R
xbuf_fb vss vdd fb_src fb BUFx4_ASAP7_75t_R
cw_ref ref vss {1f*cscale*wscale}
cw_fb fb vss {1f*cscale*wscale}
cw_enable enable vss {1f*cscale*wscale}

xdut ref fb enable tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 tdc8 tdc9 tdc10 tdc11 tdc12 tdc13 tdc14 tdc15 sign vdd vss pfd_tdc

* logic inputs as the load, the kit inverter's Liberty A-pin capacitance (INVBUF RVT, TT)
cl_tdc0 tdc0 vss {0.62f*cscale}
cl_tdc1 tdc1 vss {0.62f*cscale}
cl_tdc2 tdc2 vss {0.62f*cscale}
cl_tdc3 tdc3 vss {0.62f*cscale}
cl_tdc4 tdc4 vss {0.62f*cscale}
cl_tdc5 tdc5 vss {0.62f*cscale}
cl_tdc6 tdc6 vss {0.62f*cscale}
cl_tdc7 tdc7 vss {0.62f*cscale}
cl_tdc8 tdc8 vss {0.62f*cscale}
cl_tdc9 tdc9 vss {0.62f*cscale}
cl_tdc10 tdc10 vss {0.62f*cscale}
cl_tdc11 tdc11 vss {0.62f*cscale}
cl_tdc12 tdc12 vss {0.62f*cscale}
cl_tdc13 tdc13 vss {0.62f*cscale}
cl_tdc14 tdc14 vss {0.62f*cscale}
cl_tdc15 tdc15 vss {0.62f*cscale}
cl_sign sign vss {0.62f*cscale}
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
* ends just after the last counted cycle's falling ref edge
.tran 20p {ref_rise+(cycles+0.5)*period+100p} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata tdc.txt v(ref) v(fb) v(tdc0) v(tdc1) v(tdc2) v(tdc3) v(tdc4) v(tdc5) v(tdc6) v(tdc7) v(tdc8) v(tdc9) v(tdc10) v(tdc11) v(tdc12) v(tdc13) v(tdc14) v(tdc15) v(sign)
.endc
.end
