v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=hold}
C {ipin.sym} -400 -150 0 0 {name=p2 lab=hold_b}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=p}
C {iopin.sym} -400 -50 0 0 {name=p4 lab=n}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 50 0 0 {name=p6 lab=vss}
C {asap7_nfet.sym} 0 -100 0 0 {name=N1 model=nmos_rvt nfin=56}
T {beats 40-fin main pmos, p under 0.15 V} 40 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=p}
C {lab_pin.sym} -20 -100 0 0 {name=l8 lab=hold}
C {lab_pin.sym} 20 -70 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l10 lab=vss}
C {asap7_pfet.sym} 300 -100 0 0 {name=N2 model=pmos_rvt nfin=56}
T {same fins as N1, matched node loads} 340 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -130 0 0 {name=l11 lab=n}
C {lab_pin.sym} 280 -100 0 0 {name=l12 lab=hold_b}
C {lab_pin.sym} 320 -70 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l14 lab=vdd}
C {code_shown.sym} -400 200 0 0 {name=loads only_toplevel=false value="* wire loads
Cw_hold hold vss \{0.15f*cscale*wscale\}
Cw_hold_b hold_b vss \{0.15f*cscale*wscale\}
Cw_p p vss \{0.15f*cscale*wscale\}
Cw_n n vss \{0.15f*cscale*wscale\}
* diffusion loads
Cd_p p vss \{1.12f*cscale\}
Cd_n n vss \{1.12f*cscale\}"}
