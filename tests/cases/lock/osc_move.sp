* snipe_lock_osc at one code, as stored, moved slow and moved fast: 300 ps, times 1.003 and 0.997
.param vdd=0.7
vsup vdd 0 {vdd}
vgnd vss 0 0
vlow low 0 0
vhigh high 0 {vdd}
.model lockosc snipe_lock_osc
Nstored low low low low low low low low low low low low low low
+ low low high low high low low low ph0_stored fbd0 fb0 fbp0 fbt0 sd0 vdd vss lockosc
+ a0=300e-12 a1=0 c0=5e-12 move=0.003
Nslow low low low low low low low low low low low low low low
+ low low high low high low high low ph0_slow fbd1 fb1 fbp1 fbt1 sd1 vdd vss lockosc
+ a0=300e-12 a1=0 c0=5e-12 move=0.003
Nfast low low low low low low low low low low low low low low
+ low low high low high low low high ph0_fast fbd2 fb2 fbp2 fbt2 sd2 vdd vss lockosc
+ a0=300e-12 a1=0 c0=5e-12 move=0.003
.end
