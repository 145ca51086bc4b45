v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_dco_hold: hold pair, pulls p low and n high while hold is high} -300 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 70 0 0 {name=p1 lab=hold}
C {ipin.sym} -300 110 0 0 {name=p2 lab=hold_b}
C {iopin.sym} 680 70 0 0 {name=p3 lab=p}
C {iopin.sym} 680 110 0 0 {name=p4 lab=n}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 340 0 0 {name=p6 lab=vss}
C {asap7_nfet.sym} 0 180 0 0 {name=N1 model=nmos_rvt nfin=56}
T {beats 40-fin main pmos, p under 0.15 V} -20 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 2 0 {name=l1 lab=p}
C {lab_pin.sym} -20 180 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 20 210 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 180 2 0 {name=l4 lab=vss}
C {asap7_pfet.sym} 380 0 0 0 {name=N2 model=pmos_rvt nfin=56}
T {same fins as N1, matched node loads} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 2 0 {name=l5 lab=n}
C {lab_pin.sym} 360 0 0 0 {name=l6 lab=hold_b}
C {lab_pin.sym} 400 30 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 400 0 2 0 {name=l8 lab=vdd}
C {code_shown.sym} -300 440 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_hold hold vss \{0.15f*cscale*wscale\}
Cw_hold_b hold_b vss \{0.15f*cscale*wscale\}
Cw_p p vss \{0.15f*cscale*wscale\}
Cw_n n vss \{0.15f*cscale*wscale\}
Cd_p p vss \{1.12f*cscale\}
Cd_n n vss \{1.12f*cscale\}"}
