v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_fd_wdelay: window delay, R1 into gate capacitance, so the corner spread is the resistor's} -300 -260 0 0 0.4 0.4 {}
T {input stage into R1} -20 -110 0 0 0.25 0.25 {}
T {gate load} 360 -110 0 0 0.25 0.25 {}
T {sense the ramp} 740 -110 0 0 0.25 0.25 {}
T {restore} 1120 -110 0 0 0.25 0.25 {}
T {output} 1500 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 180 0 0 {name=p1 lab=a}
C {opin.sym} 1820 180 0 0 {name=p2 lab=y}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 520 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt nfin=2}
T {unit} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 0 360 0 0 {name=N1n model=nmos_rvt nfin=2}
T {input stage, as in snp_fd_wmatch} -20 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 2 0 {name=l5 lab=x}
C {lab_pin.sym} -20 360 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 390 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 360 2 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 380 0 0 0 {name=N3p model=pmos_rvt nfin=4}
T {gate load} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 2 0 {name=l9 lab=z}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=n}
C {lab_pin.sym} 400 30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 400 0 2 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 380 360 0 0 {name=N3n model=nmos_rvt nfin=4}
T {gate load, sets W with R1} 360 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 330 2 0 {name=l13 lab=z}
C {lab_pin.sym} 360 360 0 0 {name=l14 lab=n}
C {lab_pin.sym} 400 390 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 400 360 2 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 760 0 0 0 {name=N5p model=pmos_rvt nfin=2}
T {unit} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 2 0 {name=l17 lab=u}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=n}
C {lab_pin.sym} 780 30 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 780 0 2 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 760 360 0 0 {name=N5n model=nmos_rvt nfin=2}
T {sense the ramp, as in snp_fd_wmatch} 740 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 330 2 0 {name=l21 lab=u}
C {lab_pin.sym} 740 360 0 0 {name=l22 lab=n}
C {lab_pin.sym} 780 390 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 780 360 2 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 1140 0 0 0 {name=N7p model=pmos_rvt nfin=2}
T {unit} 1120 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 2 0 {name=l25 lab=ub}
C {lab_pin.sym} 1120 0 0 0 {name=l26 lab=u}
C {lab_pin.sym} 1160 30 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1160 0 2 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 1140 360 0 0 {name=N7n model=nmos_rvt nfin=2}
T {restore the edge} 1120 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 330 2 0 {name=l29 lab=ub}
C {lab_pin.sym} 1120 360 0 0 {name=l30 lab=u}
C {lab_pin.sym} 1160 390 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 1160 360 2 0 {name=l32 lab=vss}
C {asap7_pfet.sym} 1520 0 0 0 {name=N9p model=pmos_rvt nfin=2}
T {unit} 1500 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 -30 2 0 {name=l33 lab=y}
C {lab_pin.sym} 1500 0 0 0 {name=l34 lab=ub}
C {lab_pin.sym} 1540 30 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1540 0 2 0 {name=l36 lab=vdd}
C {asap7_nfet.sym} 1520 360 0 0 {name=N9n model=nmos_rvt nfin=2}
T {output, as in snp_fd_wmatch} 1500 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 330 2 0 {name=l37 lab=y}
C {lab_pin.sym} 1500 360 0 0 {name=l38 lab=ub}
C {lab_pin.sym} 1540 390 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 1540 360 2 0 {name=l40 lab=vss}
C {res.sym} 0 180 0 0 {name=R1 value="\{46.4k*rscale\}" m=1}
T {sets W with the gate load} -20 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 150 2 0 {name=l41 lab=x}
C {lab_pin.sym} 0 210 2 0 {name=l42 lab=n}
C {code_shown.sym} -300 620 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_a a vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cw_x x vss \{0.15f*cscale*wscale\}
Cw_z z vss \{0.15f*cscale*wscale\}
Cw_n n vss \{0.15f*cscale*wscale\}
Cw_u u vss \{0.15f*cscale*wscale\}
Cw_ub ub vss \{0.15f*cscale*wscale\}
Cd_y y vss \{0.08f*cscale\}
Cd_x x vss \{0.08f*cscale\}
Cd_z z vss \{0.16f*cscale\}
Cd_u u vss \{0.08f*cscale\}
Cd_ub ub vss \{0.08f*cscale\}"}
