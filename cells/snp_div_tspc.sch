v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck}
C {opin.sym} -400 80 0 0 {name=p3 lab=qn}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=2}
T {two in series, doubled} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_pfet.sym} 300 0 0 0 {name=N2 model=pmos_rvt nfin=2}
T {two in series, doubled} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {asap7_nfet.sym} 600 0 0 0 {name=N3 model=nmos_rvt nfin=1}
T {single pull-down} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {asap7_pfet.sym} 900 0 0 0 {name=N4 model=pmos_rvt nfin=1}
T {precharge, small clock load} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=y}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {asap7_nfet.sym} 0 220 0 0 {name=N5 model=nmos_rvt nfin=2}
T {fast evaluate, two in series} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=y}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=x}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vss}
C {asap7_nfet.sym} 300 220 0 0 {name=N6 model=nmos_rvt nfin=2}
T {fast evaluate, two in series} 340 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 190 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 320 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 220 0 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 600 220 0 0 {name=N7 model=pmos_rvt nfin=2}
T {output rise sets clock-to-output} 640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 220 0 0 {name=l26 lab=y}
C {lab_pin.sym} 620 250 0 0 {name=l27 lab=qn}
C {lab_pin.sym} 620 220 0 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 900 220 0 0 {name=N8 model=nmos_rvt nfin=2}
T {two in series, doubled} 940 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 190 0 0 {name=l29 lab=qn}
C {lab_pin.sym} 880 220 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 920 250 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 920 220 0 0 {name=l32 lab=vss}
C {asap7_nfet.sym} 0 440 0 0 {name=N9 model=nmos_rvt nfin=2}
T {two in series, doubled} 40 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 0 {name=l33 lab=n3}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=y}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=vss}
C {code_shown.sym} -400 760 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_ck ck vss \{0.15f*cscale*wscale\}
Cw_d d vss \{0.15f*cscale*wscale\}
Cw_n1 n1 vss \{0.15f*cscale*wscale\}
Cw_n2 n2 vss \{0.15f*cscale*wscale\}
Cw_n3 n3 vss \{0.15f*cscale*wscale\}
Cw_qn qn vss \{0.15f*cscale*wscale\}
Cw_x x vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cd_n1 n1 vss \{0.08f*cscale\}
Cd_n2 n2 vss \{0.08f*cscale\}
Cd_n3 n3 vss \{0.08f*cscale\}
Cd_qn qn vss \{0.08f*cscale\}
Cd_x x vss \{0.06f*cscale\}
Cd_y y vss \{0.06f*cscale\}"}
