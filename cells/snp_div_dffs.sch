v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_div_dffs: static master-slave flop, rising edge, rst sets q high} -300 -260 0 0 0.4 0.4 {}
T {master gate, keeper xf} -20 -110 0 0 0.25 0.25 {}
T {x = nor(m, rst), slave gate} 740 -110 0 0 0.25 0.25 {}
T {q = nand(s, rstb), keeper qf} 1880 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 370 0 0 {name=p1 lab=d}
C {ipin.sym} -300 410 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 450 0 0 {name=p3 lab=ckb}
C {ipin.sym} -300 490 0 0 {name=p4 lab=rst}
C {ipin.sym} -300 530 0 0 {name=p5 lab=rstb}
C {opin.sym} 2580 450 0 0 {name=p6 lab=q}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 1060 0 0 {name=p8 lab=vss}
C {asap7_nfet.sym} 0 540 0 0 {name=N1 model=nmos_rvt nfin=1}
T {input gate, open while ck low} -20 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 510 2 0 {name=l1 lab=d}
C {lab_pin.sym} -20 540 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 570 2 0 {name=l3 lab=m}
C {lab_pin.sym} 20 540 2 0 {name=l4 lab=vss}
C {asap7_pfet.sym} 0 360 0 0 {name=N2 model=pmos_rvt nfin=1}
T {input gate, open while ck low} -20 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 2 0 {name=l5 lab=d}
C {lab_pin.sym} -20 360 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 390 2 0 {name=l7 lab=m}
C {lab_pin.sym} 20 360 2 0 {name=l8 lab=vdd}
C {asap7_pfet.sym} 760 0 0 0 {name=N3 model=pmos_rvt nfin=2}
T {two in series, doubled} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 780 30 2 0 {name=l11 lab=u1}
C {lab_pin.sym} 780 0 2 0 {name=l12 lab=vdd}
C {asap7_pfet.sym} 760 180 0 0 {name=N4 model=pmos_rvt nfin=2}
T {two in series, doubled} 740 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 150 2 0 {name=l13 lab=u1}
C {lab_pin.sym} 740 180 0 0 {name=l14 lab=m}
C {lab_pin.sym} 780 210 2 0 {name=l15 lab=x}
C {lab_pin.sym} 780 180 2 0 {name=l16 lab=vdd}
C {asap7_nfet.sym} 760 900 0 0 {name=N5 model=nmos_rvt nfin=1}
T {unit pull-down} 740 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 870 2 0 {name=l17 lab=x}
C {lab_pin.sym} 740 900 0 0 {name=l18 lab=m}
C {lab_pin.sym} 780 930 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 780 900 2 0 {name=l20 lab=vss}
C {asap7_nfet.sym} 1140 900 0 0 {name=N6 model=nmos_rvt nfin=1}
T {set forces x low} 1120 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 870 2 0 {name=l21 lab=x}
C {lab_pin.sym} 1120 900 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 1160 930 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 1160 900 2 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N7 model=pmos_rvt nfin=1}
T {keeper, unit} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=x}
C {lab_pin.sym} 20 30 2 0 {name=l27 lab=xf}
C {lab_pin.sym} 20 0 2 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 0 900 0 0 {name=N8 model=nmos_rvt nfin=1}
T {keeper, unit} -20 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 2 0 {name=l29 lab=xf}
C {lab_pin.sym} -20 900 0 0 {name=l30 lab=x}
C {lab_pin.sym} 20 930 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 900 2 0 {name=l32 lab=vss}
C {asap7_nfet.sym} 380 540 0 0 {name=N9 model=nmos_rvt nfin=1}
T {keeper gate, closed while ck low} 360 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 510 2 0 {name=l33 lab=xf}
C {lab_pin.sym} 360 540 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 400 570 2 0 {name=l35 lab=m}
C {lab_pin.sym} 400 540 2 0 {name=l36 lab=vss}
C {asap7_pfet.sym} 380 360 0 0 {name=N10 model=pmos_rvt nfin=1}
T {keeper gate, closed while ck low} 360 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 330 2 0 {name=l37 lab=xf}
C {lab_pin.sym} 360 360 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 400 390 2 0 {name=l39 lab=m}
C {lab_pin.sym} 400 360 2 0 {name=l40 lab=vdd}
C {asap7_nfet.sym} 760 540 0 0 {name=N11 model=nmos_rvt nfin=1}
T {slave gate, open while ck high} 740 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 510 2 0 {name=l41 lab=x}
C {lab_pin.sym} 740 540 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 780 570 2 0 {name=l43 lab=s}
C {lab_pin.sym} 780 540 2 0 {name=l44 lab=vss}
C {asap7_pfet.sym} 760 360 0 0 {name=N12 model=pmos_rvt nfin=1}
T {slave gate, open while ck high} 740 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 330 2 0 {name=l45 lab=x}
C {lab_pin.sym} 740 360 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 780 390 2 0 {name=l47 lab=s}
C {lab_pin.sym} 780 360 2 0 {name=l48 lab=vdd}
C {asap7_pfet.sym} 1900 0 0 0 {name=N13 model=pmos_rvt nfin=1}
T {unit pull-up} 1880 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -30 2 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l50 lab=s}
C {lab_pin.sym} 1920 30 2 0 {name=l51 lab=q}
C {lab_pin.sym} 1920 0 2 0 {name=l52 lab=vdd}
C {asap7_pfet.sym} 2280 0 0 0 {name=N14 model=pmos_rvt nfin=1}
T {set forces q high} 2260 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 -30 2 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2260 0 0 0 {name=l54 lab=rstb}
C {lab_pin.sym} 2300 30 2 0 {name=l55 lab=q}
C {lab_pin.sym} 2300 0 2 0 {name=l56 lab=vdd}
C {asap7_nfet.sym} 1900 720 0 0 {name=N15 model=nmos_rvt nfin=2}
T {two in series, doubled} 1880 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 690 2 0 {name=l57 lab=q}
C {lab_pin.sym} 1880 720 0 0 {name=l58 lab=s}
C {lab_pin.sym} 1920 750 2 0 {name=l59 lab=w1}
C {lab_pin.sym} 1920 720 2 0 {name=l60 lab=vss}
C {asap7_nfet.sym} 1900 900 0 0 {name=N16 model=nmos_rvt nfin=2}
T {two in series, doubled} 1880 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 870 2 0 {name=l61 lab=w1}
C {lab_pin.sym} 1880 900 0 0 {name=l62 lab=rstb}
C {lab_pin.sym} 1920 930 2 0 {name=l63 lab=vss}
C {lab_pin.sym} 1920 900 2 0 {name=l64 lab=vss}
C {asap7_pfet.sym} 1140 0 0 0 {name=N17 model=pmos_rvt nfin=1}
T {keeper, unit} 1120 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 2 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1160 30 2 0 {name=l67 lab=qf}
C {lab_pin.sym} 1160 0 2 0 {name=l68 lab=vdd}
C {asap7_nfet.sym} 1520 900 0 0 {name=N18 model=nmos_rvt nfin=1}
T {keeper, unit} 1500 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 870 2 0 {name=l69 lab=qf}
C {lab_pin.sym} 1500 900 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1540 930 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 1540 900 2 0 {name=l72 lab=vss}
C {asap7_nfet.sym} 1140 540 0 0 {name=N19 model=nmos_rvt nfin=1}
T {keeper gate, closed while ck high} 1120 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 510 2 0 {name=l73 lab=qf}
C {lab_pin.sym} 1120 540 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 1160 570 2 0 {name=l75 lab=s}
C {lab_pin.sym} 1160 540 2 0 {name=l76 lab=vss}
C {asap7_pfet.sym} 1140 360 0 0 {name=N20 model=pmos_rvt nfin=1}
T {keeper gate, closed while ck high} 1120 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 330 2 0 {name=l77 lab=qf}
C {lab_pin.sym} 1120 360 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 1160 390 2 0 {name=l79 lab=s}
C {lab_pin.sym} 1160 360 2 0 {name=l80 lab=vdd}
C {code_shown.sym} -300 1160 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_d d vss \{0.15f*cscale*wscale\}
Cw_ck ck vss \{0.15f*cscale*wscale\}
Cw_ckb ckb vss \{0.15f*cscale*wscale\}
Cw_rst rst vss \{0.15f*cscale*wscale\}
Cw_rstb rstb vss \{0.15f*cscale*wscale\}
Cw_q q vss \{0.15f*cscale*wscale\}
Cw_m m vss \{0.15f*cscale*wscale\}
Cw_u1 u1 vss \{0.15f*cscale*wscale\}
Cw_x x vss \{0.15f*cscale*wscale\}
Cw_xf xf vss \{0.15f*cscale*wscale\}
Cw_s s vss \{0.15f*cscale*wscale\}
Cw_w1 w1 vss \{0.15f*cscale*wscale\}
Cw_qf qf vss \{0.15f*cscale*wscale\}
Cd_d d vss \{0.04f*cscale\}
Cd_q q vss \{0.08f*cscale\}
Cd_m m vss \{0.08f*cscale\}
Cd_u1 u1 vss \{0.08f*cscale\}
Cd_x x vss \{0.12f*cscale\}
Cd_xf xf vss \{0.08f*cscale\}
Cd_s s vss \{0.08f*cscale\}
Cd_w1 w1 vss \{0.08f*cscale\}
Cd_qf qf vss \{0.08f*cscale\}"}
