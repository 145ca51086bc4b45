v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_tdc_nor2: two-input NOR} -300 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 160 0 0 {name=p1 lab=a}
C {ipin.sym} -300 200 0 0 {name=p2 lab=b}
C {opin.sym} 680 180 0 0 {name=p3 lab=y}
C {iopin.sym} -300 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 520 0 0 {name=p5 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=4}
T {stacked, 4 fins} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=b}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_pfet.sym} 0 180 0 0 {name=N2 model=pmos_rvt nfin=4}
T {stacked, 4 fins} -20 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 0 0 {name=l5 lab=y}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 210 0 0 {name=l7 lab=p1}
C {lab_pin.sym} 20 180 0 0 {name=l8 lab=vdd}
C {asap7_nfet.sym} 0 360 0 0 {name=N3 model=nmos_rvt nfin=8}
T {8 fins: fast start into the 32-fin tap} -20 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l9 lab=y}
C {lab_pin.sym} -20 360 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 390 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l12 lab=vss}
C {asap7_nfet.sym} 380 360 0 0 {name=N4 model=nmos_rvt nfin=8}
T {8 fins, same as a} 360 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 330 0 0 {name=l13 lab=y}
C {lab_pin.sym} 360 360 0 0 {name=l14 lab=b}
C {lab_pin.sym} 400 390 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 400 360 0 0 {name=l16 lab=vss}
C {code_shown.sym} -300 620 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_a a vss \{0.15f*cscale*wscale\}
Cw_b b vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cw_p1 p1 vss \{0.15f*cscale*wscale\}
Cd_y y vss \{0.40f*cscale\}
Cd_p1 p1 vss \{0.16f*cscale\}"}
