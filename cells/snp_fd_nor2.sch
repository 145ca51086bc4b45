v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {opin.sym} -250 80 0 0 {name=p3 lab=y}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=4}
T {series pair, doubled} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_pfet.sym} 300 0 0 0 {name=N2 model=pmos_rvt nfin=4}
T {series pair, doubled} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=y}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=m}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=vdd}
C {asap7_nfet.sym} 600 0 0 0 {name=N3 model=nmos_rvt nfin=2}
T {unit pull-down} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 2 0 {name=l9 lab=y}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 620 30 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=vss}
C {asap7_nfet.sym} 900 0 0 0 {name=N4 model=nmos_rvt nfin=2}
T {unit pull-down} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 2 0 {name=l13 lab=y}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 920 30 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=vss}
C {code_shown.sym} -400 300 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_a a vss \{0.15f*cscale*wscale\}
Cw_b b vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cw_m m vss \{0.15f*cscale*wscale\}
Cd_y y vss \{0.16f*cscale\}
Cd_m m vss \{0.16f*cscale\}"}
