v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_fd_wmatch: matched path of snp_fd_wdelay without the RC} -300 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 90 0 0 {name=p1 lab=a}
C {opin.sym} 1440 90 0 0 {name=p2 lab=y}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 340 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt nfin=2}
T {unit} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 0 180 0 0 {name=N1n model=nmos_rvt nfin=2}
T {input stage, as in snp_fd_wdelay} -20 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 2 0 {name=l5 lab=x}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 210 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 180 2 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 380 0 0 0 {name=N3p model=pmos_rvt nfin=2}
T {unit} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 2 0 {name=l9 lab=u}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 400 30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 400 0 2 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 380 180 0 0 {name=N3n model=nmos_rvt nfin=2}
T {as in snp_fd_wdelay} 360 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 150 2 0 {name=l13 lab=u}
C {lab_pin.sym} 360 180 0 0 {name=l14 lab=x}
C {lab_pin.sym} 400 210 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 400 180 2 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 760 0 0 0 {name=N5p model=pmos_rvt nfin=2}
T {unit} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 2 0 {name=l17 lab=ub}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=u}
C {lab_pin.sym} 780 30 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 780 0 2 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 760 180 0 0 {name=N5n model=nmos_rvt nfin=2}
T {as in snp_fd_wdelay} 740 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 150 2 0 {name=l21 lab=ub}
C {lab_pin.sym} 740 180 0 0 {name=l22 lab=u}
C {lab_pin.sym} 780 210 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 780 180 2 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 1140 0 0 0 {name=N7p model=pmos_rvt nfin=2}
T {unit} 1120 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 2 0 {name=l25 lab=y}
C {lab_pin.sym} 1120 0 0 0 {name=l26 lab=ub}
C {lab_pin.sym} 1160 30 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1160 0 2 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 1140 180 0 0 {name=N7n model=nmos_rvt nfin=2}
T {output, as in snp_fd_wdelay} 1120 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 150 2 0 {name=l29 lab=y}
C {lab_pin.sym} 1120 180 0 0 {name=l30 lab=ub}
C {lab_pin.sym} 1160 210 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 1160 180 2 0 {name=l32 lab=vss}
C {code_shown.sym} -300 440 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_a a vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cw_x x vss \{0.15f*cscale*wscale\}
Cw_u u vss \{0.15f*cscale*wscale\}
Cw_ub ub vss \{0.15f*cscale*wscale\}
Cd_y y vss \{0.08f*cscale\}
Cd_x x vss \{0.08f*cscale\}
Cd_u u vss \{0.08f*cscale\}
Cd_ub ub vss \{0.08f*cscale\}"}
