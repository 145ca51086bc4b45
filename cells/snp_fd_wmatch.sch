v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {opin.sym} -250 40 0 0 {name=p2 lab=y}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt nfin=2}
T {unit} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 300 0 0 0 {name=N1n model=nmos_rvt nfin=2}
T {input stage, as in snp_fd_wdelay} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 600 0 0 0 {name=N3p model=pmos_rvt nfin=2}
T {unit} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 2 0 {name=l9 lab=u}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 620 30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 900 0 0 0 {name=N3n model=nmos_rvt nfin=2}
T {as in snp_fd_wdelay} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 2 0 {name=l13 lab=u}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 920 30 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 0 200 0 0 {name=N5p model=pmos_rvt nfin=2}
T {unit} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 2 0 {name=l17 lab=ub}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=u}
C {lab_pin.sym} 20 230 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 2 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 300 200 0 0 {name=N5n model=nmos_rvt nfin=2}
T {as in snp_fd_wdelay} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 2 0 {name=l21 lab=ub}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=u}
C {lab_pin.sym} 320 230 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 200 2 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 600 200 0 0 {name=N7p model=pmos_rvt nfin=2}
T {unit} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 2 0 {name=l25 lab=y}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=ub}
C {lab_pin.sym} 620 230 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 200 2 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 900 200 0 0 {name=N7n model=nmos_rvt nfin=2}
T {output, as in snp_fd_wdelay} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 2 0 {name=l29 lab=y}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=ub}
C {lab_pin.sym} 920 230 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 200 2 0 {name=l32 lab=vss}
C {code_shown.sym} -400 500 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_a a vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cw_x x vss \{0.15f*cscale*wscale\}
Cw_u u vss \{0.15f*cscale*wscale\}
Cw_ub ub vss \{0.15f*cscale*wscale\}
Cd_y y vss \{0.08f*cscale\}
Cd_x x vss \{0.08f*cscale\}
Cd_u u vss \{0.08f*cscale\}
Cd_ub ub vss \{0.08f*cscale\}"}
