* snipe_lock_pfd_tdc with fb 0.1 cycle behind a 3.2 ns reference from 1 ns (320 ps late), as
* deployed (no step) and with the reference phase stepped 40 ps earlier from 9 ns (360 ps late)
.param vdd=0.7
vsup vdd 0 {vdd}
vgnd vss 0 0
ven en 0 {vdd}
vref ref 0 pulse(0 {vdd} 0.9925n 15p 15p 1.585n 3.2n)
vphase fbphase 0 pwl(0 -0.4125 40n 12.0875)
vperiod fbperiod 0 3.2
.model lockpfd snipe_lock_pfd_tdc
Nplain ref fbphase fbperiod en t0a t1a t2a t3a t4a t5a t6a t7a t8a t9a t10a t11a t12a t13a t14a
+ t15a sa wa perr_plain vdd vss lockpfd tref=3.2e-9 tfirst=1e-9 step=5.8e-12 window=40e-12
Nstep ref fbphase fbperiod en t0b t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b
+ t15b sb wb perr_step vdd vss lockpfd tref=3.2e-9 tfirst=1e-9 step=5.8e-12 window=40e-12
+ rstep=40e-12 tstep=9e-9
.end
