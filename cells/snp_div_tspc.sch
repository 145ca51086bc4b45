v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_div_tspc: TSPC flop, inverted output qn} -300 -260 0 0 0.4 0.4 {}
T {x = not d while ck low} -20 -110 0 0 0.25 0.25 {}
T {y, precharged while ck low} 360 -110 0 0 0.25 0.25 {}
T {qn, from y while ck high} 740 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 250 0 0 {name=p1 lab=d}
C {ipin.sym} -300 290 0 0 {name=p2 lab=ck}
C {opin.sym} 1060 270 0 0 {name=p3 lab=qn}
C {iopin.sym} -300 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 700 0 0 {name=p5 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=2}
T {two in series, doubled} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_pfet.sym} 0 180 0 0 {name=N2 model=pmos_rvt nfin=2}
T {two in series, doubled} -20 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 2 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 210 2 0 {name=l7 lab=x}
C {lab_pin.sym} 20 180 2 0 {name=l8 lab=vdd}
C {asap7_nfet.sym} 0 540 0 0 {name=N3 model=nmos_rvt nfin=1}
T {single pull-down} -20 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 510 2 0 {name=l9 lab=x}
C {lab_pin.sym} -20 540 0 0 {name=l10 lab=d}
C {lab_pin.sym} 20 570 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 540 2 0 {name=l12 lab=vss}
C {asap7_pfet.sym} 380 0 0 0 {name=N4 model=pmos_rvt nfin=1}
T {precharge, small clock load} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 400 30 2 0 {name=l15 lab=y}
C {lab_pin.sym} 400 0 2 0 {name=l16 lab=vdd}
C {asap7_nfet.sym} 380 360 0 0 {name=N5 model=nmos_rvt nfin=2}
T {fast evaluate, two in series} 360 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 330 2 0 {name=l17 lab=y}
C {lab_pin.sym} 360 360 0 0 {name=l18 lab=x}
C {lab_pin.sym} 400 390 2 0 {name=l19 lab=n2}
C {lab_pin.sym} 400 360 2 0 {name=l20 lab=vss}
C {asap7_nfet.sym} 380 540 0 0 {name=N6 model=nmos_rvt nfin=2}
T {fast evaluate, two in series} 360 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 510 2 0 {name=l21 lab=n2}
C {lab_pin.sym} 360 540 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 400 570 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 400 540 2 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 760 0 0 0 {name=N7 model=pmos_rvt nfin=2}
T {output rise sets clock-to-output} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l26 lab=y}
C {lab_pin.sym} 780 30 2 0 {name=l27 lab=qn}
C {lab_pin.sym} 780 0 2 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 760 360 0 0 {name=N8 model=nmos_rvt nfin=2}
T {two in series, doubled} 740 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 330 2 0 {name=l29 lab=qn}
C {lab_pin.sym} 740 360 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 780 390 2 0 {name=l31 lab=n3}
C {lab_pin.sym} 780 360 2 0 {name=l32 lab=vss}
C {asap7_nfet.sym} 760 540 0 0 {name=N9 model=nmos_rvt nfin=2}
T {two in series, doubled} 740 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 510 2 0 {name=l33 lab=n3}
C {lab_pin.sym} 740 540 0 0 {name=l34 lab=y}
C {lab_pin.sym} 780 570 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 780 540 2 0 {name=l36 lab=vss}
C {code_shown.sym} -300 800 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_d d vss \{0.15f*cscale*wscale\}
Cw_ck ck vss \{0.15f*cscale*wscale\}
Cw_qn qn vss \{0.15f*cscale*wscale\}
Cw_n1 n1 vss \{0.15f*cscale*wscale\}
Cw_x x vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cw_n2 n2 vss \{0.15f*cscale*wscale\}
Cw_n3 n3 vss \{0.15f*cscale*wscale\}
Cd_qn qn vss \{0.08f*cscale\}
Cd_n1 n1 vss \{0.08f*cscale\}
Cd_x x vss \{0.06f*cscale\}
Cd_y y vss \{0.06f*cscale\}
Cd_n2 n2 vss \{0.08f*cscale\}
Cd_n3 n3 vss \{0.08f*cscale\}"}
