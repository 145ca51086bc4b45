v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_div_latch: static latch, open while ck low, inverted output qb} -300 -260 0 0 0.4 0.4 {}
T {input gate and keeper} -20 -110 0 0 0.25 0.25 {}
T {qb = not m} 740 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 230 0 0 {name=p1 lab=d}
C {ipin.sym} -300 270 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 310 0 0 {name=p3 lab=ckb}
C {opin.sym} 1060 270 0 0 {name=p4 lab=qb}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 700 0 0 {name=p6 lab=vss}
C {asap7_nfet.sym} 0 360 0 0 {name=N1 model=nmos_rvt nfin=1}
T {input gate, open while ck low} -20 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 2 0 {name=l1 lab=d}
C {lab_pin.sym} -20 360 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 390 2 0 {name=l3 lab=m}
C {lab_pin.sym} 20 360 2 0 {name=l4 lab=vss}
C {asap7_pfet.sym} 0 180 0 0 {name=N2 model=pmos_rvt nfin=1}
T {input gate, open while ck low} -20 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 2 0 {name=l5 lab=d}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 210 2 0 {name=l7 lab=m}
C {lab_pin.sym} 20 180 2 0 {name=l8 lab=vdd}
C {asap7_pfet.sym} 760 0 0 0 {name=N3 model=pmos_rvt nfin=2}
T {drives a gate of the prescaler or output path} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=m}
C {lab_pin.sym} 780 30 2 0 {name=l11 lab=qb}
C {lab_pin.sym} 780 0 2 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 760 540 0 0 {name=N4 model=nmos_rvt nfin=2}
T {matched to the pull-up} 740 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 510 2 0 {name=l13 lab=qb}
C {lab_pin.sym} 740 540 0 0 {name=l14 lab=m}
C {lab_pin.sym} 780 570 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 780 540 2 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N5 model=pmos_rvt nfin=1}
T {keeper, unit} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 20 30 2 0 {name=l19 lab=qf}
C {lab_pin.sym} 20 0 2 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 0 540 0 0 {name=N6 model=nmos_rvt nfin=1}
T {keeper, unit} -20 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 510 2 0 {name=l21 lab=qf}
C {lab_pin.sym} -20 540 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 20 570 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 540 2 0 {name=l24 lab=vss}
C {asap7_nfet.sym} 380 360 0 0 {name=N7 model=nmos_rvt nfin=1}
T {keeper gate, closed while ck low} 360 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 330 2 0 {name=l25 lab=qf}
C {lab_pin.sym} 360 360 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 400 390 2 0 {name=l27 lab=m}
C {lab_pin.sym} 400 360 2 0 {name=l28 lab=vss}
C {asap7_pfet.sym} 380 180 0 0 {name=N8 model=pmos_rvt nfin=1}
T {keeper gate, closed while ck low} 360 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 150 2 0 {name=l29 lab=qf}
C {lab_pin.sym} 360 180 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 400 210 2 0 {name=l31 lab=m}
C {lab_pin.sym} 400 180 2 0 {name=l32 lab=vdd}
C {code_shown.sym} -300 800 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_d d vss \{0.15f*cscale*wscale\}
Cw_ck ck vss \{0.15f*cscale*wscale\}
Cw_ckb ckb vss \{0.15f*cscale*wscale\}
Cw_qb qb vss \{0.15f*cscale*wscale\}
Cw_m m vss \{0.15f*cscale*wscale\}
Cw_qf qf vss \{0.15f*cscale*wscale\}
Cd_d d vss \{0.04f*cscale\}
Cd_qb qb vss \{0.08f*cscale\}
Cd_m m vss \{0.08f*cscale\}
Cd_qf qf vss \{0.08f*cscale\}"}
