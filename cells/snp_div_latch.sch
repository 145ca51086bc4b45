v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ckb}
C {opin.sym} -400 120 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {asap7_nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt nfin=1}
T {input gate, open while ck low} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=m}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7_pfet.sym} 300 0 0 0 {name=N2 model=pmos_rvt nfin=1}
T {input gate, open while ck low} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=d}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=m}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {asap7_pfet.sym} 600 0 0 0 {name=N3 model=pmos_rvt nfin=2}
T {drives a gate of the prescaler or output path} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=m}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=qb}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 900 0 0 0 {name=N4 model=nmos_rvt nfin=2}
T {matched to the pull-up} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=qb}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=m}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 0 220 0 0 {name=N5 model=pmos_rvt nfin=1}
T {keeper, unit} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=qf}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 300 220 0 0 {name=N6 model=nmos_rvt nfin=1}
T {keeper, unit} 340 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 190 0 0 {name=l21 lab=qf}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 320 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 220 0 0 {name=l24 lab=vss}
C {asap7_nfet.sym} 600 220 0 0 {name=N7 model=nmos_rvt nfin=1}
T {keeper gate, closed while ck low} 640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 190 0 0 {name=l25 lab=qf}
C {lab_pin.sym} 580 220 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 620 250 0 0 {name=l27 lab=m}
C {lab_pin.sym} 620 220 0 0 {name=l28 lab=vss}
C {asap7_pfet.sym} 900 220 0 0 {name=N8 model=pmos_rvt nfin=1}
T {keeper gate, closed while ck low} 940 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 190 0 0 {name=l29 lab=qf}
C {lab_pin.sym} 880 220 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 920 250 0 0 {name=l31 lab=m}
C {lab_pin.sym} 920 220 0 0 {name=l32 lab=vdd}
C {code_shown.sym} -400 540 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_ck ck vss \{0.15f*cscale*wscale\}
Cw_ckb ckb vss \{0.15f*cscale*wscale\}
Cw_d d vss \{0.15f*cscale*wscale\}
Cw_m m vss \{0.15f*cscale*wscale\}
Cw_qb qb vss \{0.15f*cscale*wscale\}
Cw_qf qf vss \{0.15f*cscale*wscale\}
Cd_d d vss \{0.04f*cscale\}
Cd_m m vss \{0.08f*cscale\}
Cd_qb qb vss \{0.08f*cscale\}
Cd_qf qf vss \{0.08f*cscale\}"}
