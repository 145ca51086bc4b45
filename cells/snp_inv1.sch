v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_inv1: 1-fin inverter} -300 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 90 0 0 {name=p1 lab=a}
C {opin.sym} 300 90 0 0 {name=p2 lab=y}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 340 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=1}
T {one fin: light input load, slow on purpose} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 0 180 0 0 {name=N2 model=nmos_rvt nfin=1}
T {matched to the pull-up on this kit} -20 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 2 0 {name=l5 lab=y}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 210 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 180 2 0 {name=l8 lab=vss}
C {code_shown.sym} -300 440 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_a a vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cd_y y vss \{0.04f*cscale\}"}
