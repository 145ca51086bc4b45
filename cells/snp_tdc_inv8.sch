v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {opin.sym} 1200 0 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=8}
T {sharp up and dn edges} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 300 0 0 0 {name=N2 model=nmos_rvt nfin=8}
T {matched to the pfet on this kit} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {code_shown.sym} -400 360 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_a a vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cd_y y vss \{0.32f*cscale\}"}
