v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {opin.sym} 1200 0 0 0 {name=p3 lab=ya}
C {opin.sym} 1200 40 0 0 {name=p4 lab=yb}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=1}
T {nand a, symmetric pair} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ga}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_pfet.sym} 300 0 0 0 {name=N2 model=pmos_rvt nfin=1}
T {cross-coupled} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ga}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gb}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {asap7_nfet.sym} 600 0 0 0 {name=N3 model=nmos_rvt nfin=2}
T {input at the rail side, same in both} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=ga}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=gb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=na}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {asap7_nfet.sym} 900 0 0 0 {name=N4 model=nmos_rvt nfin=2}
T {stacked, 2 fins} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=na}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 0 160 0 0 {name=N5 model=pmos_rvt nfin=1}
T {nand b, mirror of nand a} 40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 0 {name=l17 lab=gb}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=b}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=vdd}
C {asap7_pfet.sym} 300 160 0 0 {name=N6 model=pmos_rvt nfin=1}
T {cross-coupled} 340 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 130 0 0 {name=l21 lab=gb}
C {lab_pin.sym} 280 160 0 0 {name=l22 lab=ga}
C {lab_pin.sym} 320 190 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 320 160 0 0 {name=l24 lab=vdd}
C {asap7_nfet.sym} 600 160 0 0 {name=N7 model=nmos_rvt nfin=2}
T {input at the rail side, same in both} 640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 130 0 0 {name=l25 lab=gb}
C {lab_pin.sym} 580 160 0 0 {name=l26 lab=ga}
C {lab_pin.sym} 620 190 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 620 160 0 0 {name=l28 lab=vss}
C {asap7_nfet.sym} 900 160 0 0 {name=N8 model=nmos_rvt nfin=2}
T {stacked, 2 fins} 940 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 130 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 880 160 0 0 {name=l30 lab=b}
C {lab_pin.sym} 920 190 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 160 0 0 {name=l32 lab=vss}
C {asap7_pfet.sym} 0 320 0 0 {name=N9 model=pmos_rvt nfin=1}
T {equal load on both sides} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=ya}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=ga}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
C {asap7_nfet.sym} 300 320 0 0 {name=N10 model=nmos_rvt nfin=1}
T {equal load on both sides} 340 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 290 0 0 {name=l37 lab=ya}
C {lab_pin.sym} 280 320 0 0 {name=l38 lab=ga}
C {lab_pin.sym} 320 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 320 0 0 {name=l40 lab=vss}
C {asap7_pfet.sym} 600 320 0 0 {name=N11 model=pmos_rvt nfin=1}
T {equal load on both sides} 640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 290 0 0 {name=l41 lab=yb}
C {lab_pin.sym} 580 320 0 0 {name=l42 lab=gb}
C {lab_pin.sym} 620 350 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 320 0 0 {name=l44 lab=vdd}
C {asap7_nfet.sym} 900 320 0 0 {name=N12 model=nmos_rvt nfin=1}
T {equal load on both sides} 940 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 290 0 0 {name=l45 lab=yb}
C {lab_pin.sym} 880 320 0 0 {name=l46 lab=gb}
C {lab_pin.sym} 920 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 320 0 0 {name=l48 lab=vss}
C {code_shown.sym} -400 840 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_a a vss \{0.15f*cscale*wscale\}
Cw_b b vss \{0.15f*cscale*wscale\}
Cw_ya ya vss \{0.15f*cscale*wscale\}
Cw_yb yb vss \{0.15f*cscale*wscale\}
Cw_ga ga vss \{0.15f*cscale*wscale\}
Cw_gb gb vss \{0.15f*cscale*wscale\}
Cw_na na vss \{0.15f*cscale*wscale\}
Cw_nb nb vss \{0.15f*cscale*wscale\}
Cd_ya ya vss \{0.04f*cscale\}
Cd_yb yb vss \{0.04f*cscale\}
Cd_ga ga vss \{0.08f*cscale\}
Cd_gb gb vss \{0.08f*cscale\}
Cd_na na vss \{0.08f*cscale\}
Cd_nb nb vss \{0.08f*cscale\}"}
