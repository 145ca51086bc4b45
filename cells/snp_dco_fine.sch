v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=f0}
C {ipin.sym} -400 -250 0 0 {name=p2 lab=f1}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=f2}
C {ipin.sym} -400 -150 0 0 {name=p4 lab=f3}
C {ipin.sym} -400 -100 0 0 {name=p5 lab=f4}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=f5}
C {ipin.sym} -400 0 0 0 {name=p7 lab=f6}
C {iopin.sym} -400 100 0 0 {name=p8 lab=x}
C {iopin.sym} -400 150 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p10 lab=vss}
C {capa.sym} 0 -150 0 0 {name=C1 m=1 value="\{0.1311f*cscale\}"}
T {delta 0.055 fF, plate parasitic added} 20 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -180 0 0 {name=l11 lab=x}
C {lab_pin.sym} 0 -120 0 0 {name=l12 lab=plate0}
C {asap7_nfet.sym} -20 -60 0 0 {name=N1 model=nmos_rvt nfin=1}
T {ron*C under 16 ps} 20 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -90 0 0 {name=l13 lab=plate0}
C {lab_pin.sym} -40 -60 0 0 {name=l14 lab=f0}
C {lab_pin.sym} 0 -30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 0 -60 0 0 {name=l16 lab=vss}
C {capa.sym} 300 -150 0 0 {name=C2 m=1 value="\{0.2066f*cscale\}"}
T {delta 0.11 fF, plate parasitic added} 320 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -180 0 0 {name=l17 lab=x}
C {lab_pin.sym} 300 -120 0 0 {name=l18 lab=plate1}
C {asap7_nfet.sym} 280 -60 0 0 {name=N2 model=nmos_rvt nfin=1}
T {ron*C under 16 ps} 320 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -90 0 0 {name=l19 lab=plate1}
C {lab_pin.sym} 260 -60 0 0 {name=l20 lab=f1}
C {lab_pin.sym} 300 -30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 300 -60 0 0 {name=l22 lab=vss}
C {capa.sym} 600 -150 0 0 {name=C3 m=1 value="\{0.338f*cscale\}"}
T {delta 0.22 fF, plate parasitic added} 620 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -180 0 0 {name=l23 lab=x}
C {lab_pin.sym} 600 -120 0 0 {name=l24 lab=plate2}
C {asap7_nfet.sym} 580 -60 0 0 {name=N3 model=nmos_rvt nfin=1}
T {ron*C under 16 ps} 620 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -90 0 0 {name=l25 lab=plate2}
C {lab_pin.sym} 560 -60 0 0 {name=l26 lab=f2}
C {lab_pin.sym} 600 -30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 600 -60 0 0 {name=l28 lab=vss}
C {capa.sym} 900 -150 0 0 {name=C4 m=1 value="\{0.578f*cscale\}"}
T {delta 0.44 fF, plate parasitic added} 920 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -180 0 0 {name=l29 lab=x}
C {lab_pin.sym} 900 -120 0 0 {name=l30 lab=plate3}
C {asap7_nfet.sym} 880 -60 0 0 {name=N4 model=nmos_rvt nfin=1}
T {ron*C under 16 ps} 920 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -90 0 0 {name=l31 lab=plate3}
C {lab_pin.sym} 860 -60 0 0 {name=l32 lab=f3}
C {lab_pin.sym} 900 -30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 900 -60 0 0 {name=l34 lab=vss}
C {capa.sym} 1200 -150 0 0 {name=C5 m=1 value="\{1.0343f*cscale\}"}
T {delta 0.88 fF, plate parasitic added} 1220 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -180 0 0 {name=l35 lab=x}
C {lab_pin.sym} 1200 -120 0 0 {name=l36 lab=plate4}
C {asap7_nfet.sym} 1180 -60 0 0 {name=N5 model=nmos_rvt nfin=1}
T {ron*C under 16 ps} 1220 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -90 0 0 {name=l37 lab=plate4}
C {lab_pin.sym} 1160 -60 0 0 {name=l38 lab=f4}
C {lab_pin.sym} 1200 -30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1200 -60 0 0 {name=l40 lab=vss}
C {capa.sym} 1500 -150 0 0 {name=C6 m=1 value="\{1.9517f*cscale\}"}
T {delta 1.76 fF, plate parasitic added} 1520 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -180 0 0 {name=l41 lab=x}
C {lab_pin.sym} 1500 -120 0 0 {name=l42 lab=plate5}
C {asap7_nfet.sym} 1480 -60 0 0 {name=N6 model=nmos_rvt nfin=2}
T {ron*C under 16 ps} 1520 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -90 0 0 {name=l43 lab=plate5}
C {lab_pin.sym} 1460 -60 0 0 {name=l44 lab=f5}
C {lab_pin.sym} 1500 -30 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1500 -60 0 0 {name=l46 lab=vss}
C {capa.sym} 1800 -150 0 0 {name=C7 m=1 value="\{3.7765f*cscale\}"}
T {delta 3.52 fF, plate parasitic added} 1820 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -180 0 0 {name=l47 lab=x}
C {lab_pin.sym} 1800 -120 0 0 {name=l48 lab=plate6}
C {asap7_nfet.sym} 1780 -60 0 0 {name=N7 model=nmos_rvt nfin=4}
T {ron*C under 16 ps} 1820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -90 0 0 {name=l49 lab=plate6}
C {lab_pin.sym} 1760 -60 0 0 {name=l50 lab=f6}
C {lab_pin.sym} 1800 -30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1800 -60 0 0 {name=l52 lab=vss}
C {code_shown.sym} -400 200 0 0 {name=loads only_toplevel=false value="* wire loads
Cw_x x vss \{0.15f*cscale*wscale\}
Cw_f0 f0 vss \{0.15f*cscale*wscale\}
Cw_f1 f1 vss \{0.15f*cscale*wscale\}
Cw_f2 f2 vss \{0.15f*cscale*wscale\}
Cw_f3 f3 vss \{0.15f*cscale*wscale\}
Cw_f4 f4 vss \{0.15f*cscale*wscale\}
Cw_f5 f5 vss \{0.15f*cscale*wscale\}
Cw_f6 f6 vss \{0.15f*cscale*wscale\}
Cw_plate0 plate0 vss \{0.15f*cscale*wscale\}
Cw_plate1 plate1 vss \{0.15f*cscale*wscale\}
Cw_plate2 plate2 vss \{0.15f*cscale*wscale\}
Cw_plate3 plate3 vss \{0.15f*cscale*wscale\}
Cw_plate4 plate4 vss \{0.15f*cscale*wscale\}
Cw_plate5 plate5 vss \{0.15f*cscale*wscale\}
Cw_plate6 plate6 vss \{0.15f*cscale*wscale\}
* diffusion loads
Cd_plate0 plate0 vss \{0.02f*cscale\}
Cd_plate1 plate1 vss \{0.02f*cscale\}
Cd_plate2 plate2 vss \{0.02f*cscale\}
Cd_plate3 plate3 vss \{0.02f*cscale\}
Cd_plate4 plate4 vss \{0.02f*cscale\}
Cd_plate5 plate5 vss \{0.04f*cscale\}
Cd_plate6 plate6 vss \{0.08f*cscale\}"}
