v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ckb}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rst}
C {ipin.sym} -400 160 0 0 {name=p5 lab=rstb}
C {opin.sym} -400 200 0 0 {name=p6 lab=q}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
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
T {two in series, doubled} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=u1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {asap7_pfet.sym} 900 0 0 0 {name=N4 model=pmos_rvt nfin=2}
T {two in series, doubled} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=u1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=m}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=x}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {asap7_nfet.sym} 0 220 0 0 {name=N5 model=nmos_rvt nfin=1}
T {unit pull-down} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=x}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=m}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vss}
C {asap7_nfet.sym} 300 220 0 0 {name=N6 model=nmos_rvt nfin=1}
T {set forces x low} 340 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 190 0 0 {name=l21 lab=x}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 320 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 220 0 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 600 220 0 0 {name=N7 model=pmos_rvt nfin=1}
T {keeper, unit} 640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 220 0 0 {name=l26 lab=x}
C {lab_pin.sym} 620 250 0 0 {name=l27 lab=xf}
C {lab_pin.sym} 620 220 0 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 900 220 0 0 {name=N8 model=nmos_rvt nfin=1}
T {keeper, unit} 940 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 190 0 0 {name=l29 lab=xf}
C {lab_pin.sym} 880 220 0 0 {name=l30 lab=x}
C {lab_pin.sym} 920 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l32 lab=vss}
C {asap7_nfet.sym} 0 440 0 0 {name=N9 model=nmos_rvt nfin=1}
T {keeper gate, closed while ck low} 40 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 0 {name=l33 lab=xf}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=m}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=vss}
C {asap7_pfet.sym} 300 440 0 0 {name=N10 model=pmos_rvt nfin=1}
T {keeper gate, closed while ck low} 340 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 410 0 0 {name=l37 lab=xf}
C {lab_pin.sym} 280 440 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 320 470 0 0 {name=l39 lab=m}
C {lab_pin.sym} 320 440 0 0 {name=l40 lab=vdd}
C {asap7_nfet.sym} 600 440 0 0 {name=N11 model=nmos_rvt nfin=1}
T {slave gate, open while ck high} 640 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 410 0 0 {name=l41 lab=x}
C {lab_pin.sym} 580 440 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 620 470 0 0 {name=l43 lab=s}
C {lab_pin.sym} 620 440 0 0 {name=l44 lab=vss}
C {asap7_pfet.sym} 900 440 0 0 {name=N12 model=pmos_rvt nfin=1}
T {slave gate, open while ck high} 940 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 410 0 0 {name=l45 lab=x}
C {lab_pin.sym} 880 440 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 920 470 0 0 {name=l47 lab=s}
C {lab_pin.sym} 920 440 0 0 {name=l48 lab=vdd}
C {asap7_pfet.sym} 0 660 0 0 {name=N13 model=pmos_rvt nfin=1}
T {unit pull-up} 40 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=s}
C {lab_pin.sym} 20 690 0 0 {name=l51 lab=q}
C {lab_pin.sym} 20 660 0 0 {name=l52 lab=vdd}
C {asap7_pfet.sym} 300 660 0 0 {name=N14 model=pmos_rvt nfin=1}
T {set forces q high} 340 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 630 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 280 660 0 0 {name=l54 lab=rstb}
C {lab_pin.sym} 320 690 0 0 {name=l55 lab=q}
C {lab_pin.sym} 320 660 0 0 {name=l56 lab=vdd}
C {asap7_nfet.sym} 600 660 0 0 {name=N15 model=nmos_rvt nfin=2}
T {two in series, doubled} 640 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 0 {name=l57 lab=q}
C {lab_pin.sym} 580 660 0 0 {name=l58 lab=s}
C {lab_pin.sym} 620 690 0 0 {name=l59 lab=w1}
C {lab_pin.sym} 620 660 0 0 {name=l60 lab=vss}
C {asap7_nfet.sym} 900 660 0 0 {name=N16 model=nmos_rvt nfin=2}
T {two in series, doubled} 940 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 630 0 0 {name=l61 lab=w1}
C {lab_pin.sym} 880 660 0 0 {name=l62 lab=rstb}
C {lab_pin.sym} 920 690 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 660 0 0 {name=l64 lab=vss}
C {asap7_pfet.sym} 0 880 0 0 {name=N17 model=pmos_rvt nfin=1}
T {keeper, unit} 40 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=q}
C {lab_pin.sym} 20 910 0 0 {name=l67 lab=qf}
C {lab_pin.sym} 20 880 0 0 {name=l68 lab=vdd}
C {asap7_nfet.sym} 300 880 0 0 {name=N18 model=nmos_rvt nfin=1}
T {keeper, unit} 340 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 850 0 0 {name=l69 lab=qf}
C {lab_pin.sym} 280 880 0 0 {name=l70 lab=q}
C {lab_pin.sym} 320 910 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 880 0 0 {name=l72 lab=vss}
C {asap7_nfet.sym} 600 880 0 0 {name=N19 model=nmos_rvt nfin=1}
T {keeper gate, closed while ck high} 640 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 850 0 0 {name=l73 lab=qf}
C {lab_pin.sym} 580 880 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 620 910 0 0 {name=l75 lab=s}
C {lab_pin.sym} 620 880 0 0 {name=l76 lab=vss}
C {asap7_pfet.sym} 900 880 0 0 {name=N20 model=pmos_rvt nfin=1}
T {keeper gate, closed while ck high} 940 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 850 0 0 {name=l77 lab=qf}
C {lab_pin.sym} 880 880 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 920 910 0 0 {name=l79 lab=s}
C {lab_pin.sym} 920 880 0 0 {name=l80 lab=vdd}
C {code_shown.sym} -400 1200 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_ck ck vss \{0.15f*cscale*wscale\}
Cw_ckb ckb vss \{0.15f*cscale*wscale\}
Cw_d d vss \{0.15f*cscale*wscale\}
Cw_m m vss \{0.15f*cscale*wscale\}
Cw_q q vss \{0.15f*cscale*wscale\}
Cw_qf qf vss \{0.15f*cscale*wscale\}
Cw_rst rst vss \{0.15f*cscale*wscale\}
Cw_rstb rstb vss \{0.15f*cscale*wscale\}
Cw_s s vss \{0.15f*cscale*wscale\}
Cw_u1 u1 vss \{0.15f*cscale*wscale\}
Cw_w1 w1 vss \{0.15f*cscale*wscale\}
Cw_x x vss \{0.15f*cscale*wscale\}
Cw_xf xf vss \{0.15f*cscale*wscale\}
Cd_d d vss \{0.04f*cscale\}
Cd_m m vss \{0.08f*cscale\}
Cd_q q vss \{0.08f*cscale\}
Cd_qf qf vss \{0.08f*cscale\}
Cd_s s vss \{0.08f*cscale\}
Cd_u1 u1 vss \{0.08f*cscale\}
Cd_w1 w1 vss \{0.08f*cscale\}
Cd_x x vss \{0.12f*cscale\}
Cd_xf xf vss \{0.08f*cscale\}"}
