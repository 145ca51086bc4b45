v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=hold}
C {opin.sym} -400 -150 0 0 {name=p2 lab=hold_b}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 -100 0 0 {name=N1 model=pmos_rvt nfin=8}
T {drives 56-fin hold pmos in 6 ps} 40 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=hold_b}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
C {asap7_nfet.sym} 0 0 0 0 {name=N2 model=nmos_rvt nfin=8}
T {matched to N1} 40 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=hold_b}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {code_shown.sym} -400 200 0 0 {name=loads only_toplevel=false value="* wire loads
Cw_hold hold vss \{0.15f*cscale*wscale\}
Cw_hold_b hold_b vss \{0.15f*cscale*wscale\}
* diffusion loads
Cd_hold_b hold_b vss \{0.32f*cscale\}"}
