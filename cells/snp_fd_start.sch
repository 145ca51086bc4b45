v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=h}
C {opin.sym} -250 40 0 0 {name=p2 lab=y}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt nfin=8}
T {as the dco's hold_b inverter} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=hb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=h}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 300 0 0 0 {name=N1n model=nmos_rvt nfin=8}
T {as the dco's hold_b inverter} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=hb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=h}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 600 0 0 0 {name=N3p model=pmos_rvt nfin=24}
T {gate load} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 2 0 {name=l9 lab=hd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=h}
C {lab_pin.sym} 620 30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 900 0 0 0 {name=N3n model=nmos_rvt nfin=24}
T {with N5, the gate load of the 56-fin hold nmos} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 2 0 {name=l13 lab=hd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=h}
C {lab_pin.sym} 920 30 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=vss}
C {asap7_nfet.sym} 0 200 0 0 {name=N5 model=nmos_rvt nfin=7}
T {hold nmos, one eighth} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 2 0 {name=l17 lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=h}
C {lab_pin.sym} 20 230 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 2 0 {name=l20 lab=vss}
C {asap7_pfet.sym} 300 200 0 0 {name=N6 model=pmos_rvt nfin=5}
T {stage pull-up, one eighth} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 2 0 {name=l21 lab=x}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 320 230 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 320 200 2 0 {name=l24 lab=vdd}
C {asap7_pfet.sym} 600 200 0 0 {name=N7p model=pmos_rvt nfin=2}
T {unit} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 2 0 {name=l25 lab=xb}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=x}
C {lab_pin.sym} 620 230 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 200 2 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 900 200 0 0 {name=N7n model=nmos_rvt nfin=2}
T {sense, unit} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 2 0 {name=l29 lab=xb}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=x}
C {lab_pin.sym} 920 230 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 200 2 0 {name=l32 lab=vss}
C {asap7_pfet.sym} 0 400 0 0 {name=N9p model=pmos_rvt nfin=2}
T {unit} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 2 0 {name=l33 lab=y}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=xb}
C {lab_pin.sym} 20 430 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 2 0 {name=l36 lab=vdd}
C {asap7_nfet.sym} 300 400 0 0 {name=N9n model=nmos_rvt nfin=2}
T {restore edge, unit} 340 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 370 2 0 {name=l37 lab=y}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=xb}
C {lab_pin.sym} 320 430 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 400 2 0 {name=l40 lab=vss}
C {code_shown.sym} -400 700 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_h h vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cw_hb hb vss \{0.15f*cscale*wscale\}
Cw_hd hd vss \{0.15f*cscale*wscale\}
Cw_x x vss \{0.15f*cscale*wscale\}
Cw_xb xb vss \{0.15f*cscale*wscale\}
Cd_y y vss \{0.08f*cscale\}
Cd_hb hb vss \{0.32f*cscale\}
Cd_hd hd vss \{0.96f*cscale\}
Cd_x x vss \{0.24f*cscale\}
Cd_xb xb vss \{0.08f*cscale\}
Cx x vss \{10f*cscale\}"}
