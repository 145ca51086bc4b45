v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_dco_fine: fine bank, seven binary capacitors switched at the bottom plate} -300 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -30 0 0 {name=p1 lab=f0}
C {ipin.sym} -300 10 0 0 {name=p2 lab=f1}
C {ipin.sym} -300 50 0 0 {name=p3 lab=f2}
C {ipin.sym} -300 90 0 0 {name=p4 lab=f3}
C {ipin.sym} -300 130 0 0 {name=p5 lab=f4}
C {ipin.sym} -300 170 0 0 {name=p6 lab=f5}
C {ipin.sym} -300 210 0 0 {name=p7 lab=f6}
C {iopin.sym} 2580 90 0 0 {name=p8 lab=x}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 340 0 0 {name=p10 lab=vss}
C {capa.sym} 0 0 0 0 {name=C1 value="\{0.1311f*cscale\}" m=1}
T {delta 0.055 fF, plate parasitic added} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 2 0 {name=l1 lab=x}
C {lab_pin.sym} 0 30 2 0 {name=l2 lab=plate0}
C {asap7_nfet.sym} 0 180 0 0 {name=N1 model=nmos_rvt nfin=1}
T {ron*C under 16 ps} -20 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 2 0 {name=l3 lab=plate0}
C {lab_pin.sym} -20 180 0 0 {name=l4 lab=f0}
C {lab_pin.sym} 20 210 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 180 2 0 {name=l6 lab=vss}
C {capa.sym} 380 0 0 0 {name=C2 value="\{0.2066f*cscale\}" m=1}
T {delta 0.11 fF, plate parasitic added} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -30 2 0 {name=l7 lab=x}
C {lab_pin.sym} 380 30 2 0 {name=l8 lab=plate1}
C {asap7_nfet.sym} 380 180 0 0 {name=N2 model=nmos_rvt nfin=1}
T {ron*C under 16 ps} 360 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 150 2 0 {name=l9 lab=plate1}
C {lab_pin.sym} 360 180 0 0 {name=l10 lab=f1}
C {lab_pin.sym} 400 210 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 400 180 2 0 {name=l12 lab=vss}
C {capa.sym} 760 0 0 0 {name=C3 value="\{0.338f*cscale\}" m=1}
T {delta 0.22 fF, plate parasitic added} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -30 2 0 {name=l13 lab=x}
C {lab_pin.sym} 760 30 2 0 {name=l14 lab=plate2}
C {asap7_nfet.sym} 760 180 0 0 {name=N3 model=nmos_rvt nfin=1}
T {ron*C under 16 ps} 740 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 150 2 0 {name=l15 lab=plate2}
C {lab_pin.sym} 740 180 0 0 {name=l16 lab=f2}
C {lab_pin.sym} 780 210 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 780 180 2 0 {name=l18 lab=vss}
C {capa.sym} 1140 0 0 0 {name=C4 value="\{0.578f*cscale\}" m=1}
T {delta 0.44 fF, plate parasitic added} 1120 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 -30 2 0 {name=l19 lab=x}
C {lab_pin.sym} 1140 30 2 0 {name=l20 lab=plate3}
C {asap7_nfet.sym} 1140 180 0 0 {name=N4 model=nmos_rvt nfin=1}
T {ron*C under 16 ps} 1120 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 150 2 0 {name=l21 lab=plate3}
C {lab_pin.sym} 1120 180 0 0 {name=l22 lab=f3}
C {lab_pin.sym} 1160 210 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 1160 180 2 0 {name=l24 lab=vss}
C {capa.sym} 1520 0 0 0 {name=C5 value="\{1.0343f*cscale\}" m=1}
T {delta 0.88 fF, plate parasitic added} 1500 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 2 0 {name=l25 lab=x}
C {lab_pin.sym} 1520 30 2 0 {name=l26 lab=plate4}
C {asap7_nfet.sym} 1520 180 0 0 {name=N5 model=nmos_rvt nfin=1}
T {ron*C under 16 ps} 1500 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 150 2 0 {name=l27 lab=plate4}
C {lab_pin.sym} 1500 180 0 0 {name=l28 lab=f4}
C {lab_pin.sym} 1540 210 2 0 {name=l29 lab=vss}
C {lab_pin.sym} 1540 180 2 0 {name=l30 lab=vss}
C {capa.sym} 1900 0 0 0 {name=C6 value="\{1.9517f*cscale\}" m=1}
T {delta 1.76 fF, plate parasitic added} 1880 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -30 2 0 {name=l31 lab=x}
C {lab_pin.sym} 1900 30 2 0 {name=l32 lab=plate5}
C {asap7_nfet.sym} 1900 180 0 0 {name=N6 model=nmos_rvt nfin=2}
T {ron*C under 16 ps} 1880 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 150 2 0 {name=l33 lab=plate5}
C {lab_pin.sym} 1880 180 0 0 {name=l34 lab=f5}
C {lab_pin.sym} 1920 210 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 1920 180 2 0 {name=l36 lab=vss}
C {capa.sym} 2280 0 0 0 {name=C7 value="\{3.7765f*cscale\}" m=1}
T {delta 3.52 fF, plate parasitic added} 2260 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 -30 2 0 {name=l37 lab=x}
C {lab_pin.sym} 2280 30 2 0 {name=l38 lab=plate6}
C {asap7_nfet.sym} 2280 180 0 0 {name=N7 model=nmos_rvt nfin=4}
T {ron*C under 16 ps} 2260 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 150 2 0 {name=l39 lab=plate6}
C {lab_pin.sym} 2260 180 0 0 {name=l40 lab=f6}
C {lab_pin.sym} 2300 210 2 0 {name=l41 lab=vss}
C {lab_pin.sym} 2300 180 2 0 {name=l42 lab=vss}
C {code_shown.sym} -300 440 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_f0 f0 vss \{0.15f*cscale*wscale\}
Cw_f1 f1 vss \{0.15f*cscale*wscale\}
Cw_f2 f2 vss \{0.15f*cscale*wscale\}
Cw_f3 f3 vss \{0.15f*cscale*wscale\}
Cw_f4 f4 vss \{0.15f*cscale*wscale\}
Cw_f5 f5 vss \{0.15f*cscale*wscale\}
Cw_f6 f6 vss \{0.15f*cscale*wscale\}
Cw_x x vss \{0.15f*cscale*wscale\}
Cw_plate0 plate0 vss \{0.15f*cscale*wscale\}
Cw_plate1 plate1 vss \{0.15f*cscale*wscale\}
Cw_plate2 plate2 vss \{0.15f*cscale*wscale\}
Cw_plate3 plate3 vss \{0.15f*cscale*wscale\}
Cw_plate4 plate4 vss \{0.15f*cscale*wscale\}
Cw_plate5 plate5 vss \{0.15f*cscale*wscale\}
Cw_plate6 plate6 vss \{0.15f*cscale*wscale\}
Cd_plate0 plate0 vss \{0.02f*cscale\}
Cd_plate1 plate1 vss \{0.02f*cscale\}
Cd_plate2 plate2 vss \{0.02f*cscale\}
Cd_plate3 plate3 vss \{0.02f*cscale\}
Cd_plate4 plate4 vss \{0.02f*cscale\}
Cd_plate5 plate5 vss \{0.04f*cscale\}
Cd_plate6 plate6 vss \{0.08f*cscale\}"}
