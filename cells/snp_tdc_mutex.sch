v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_tdc_mutex: sign arbiter, cross-coupled NANDs and output inverters} -300 -260 0 0 0.4 0.4 {}
T {ga = nand(a, gb)} -20 -110 0 0 0.25 0.25 {}
T {gb = nand(b, ga)} 740 -110 0 0 0.25 0.25 {}
T {ya = not ga} 1500 -110 0 0 0.25 0.25 {}
T {yb = not gb} 1880 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 160 0 0 {name=p1 lab=a}
C {ipin.sym} -300 200 0 0 {name=p2 lab=b}
C {opin.sym} 2200 160 0 0 {name=p3 lab=ya}
C {opin.sym} 2200 200 0 0 {name=p4 lab=yb}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 520 0 0 {name=p6 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=1}
T {nand a, symmetric pair} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ga}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_pfet.sym} 380 0 0 0 {name=N2 model=pmos_rvt nfin=1}
T {cross-coupled} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=ga}
C {lab_pin.sym} 360 0 0 0 {name=l6 lab=gb}
C {lab_pin.sym} 400 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l8 lab=vdd}
C {asap7_nfet.sym} 0 180 0 0 {name=N3 model=nmos_rvt nfin=2}
T {input at the rail side, same in both} -20 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 0 0 {name=l9 lab=ga}
C {lab_pin.sym} -20 180 0 0 {name=l10 lab=gb}
C {lab_pin.sym} 20 210 0 0 {name=l11 lab=na}
C {lab_pin.sym} 20 180 0 0 {name=l12 lab=vss}
C {asap7_nfet.sym} 0 360 0 0 {name=N4 model=nmos_rvt nfin=2}
T {stacked, 2 fins} -20 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=na}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=a}
C {lab_pin.sym} 20 390 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 760 0 0 0 {name=N5 model=pmos_rvt nfin=1}
T {nand b, mirror of nand a} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 0 0 {name=l17 lab=gb}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 780 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l20 lab=vdd}
C {asap7_pfet.sym} 1140 0 0 0 {name=N6 model=pmos_rvt nfin=1}
T {cross-coupled} 1120 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 0 0 {name=l21 lab=gb}
C {lab_pin.sym} 1120 0 0 0 {name=l22 lab=ga}
C {lab_pin.sym} 1160 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1160 0 0 0 {name=l24 lab=vdd}
C {asap7_nfet.sym} 760 180 0 0 {name=N7 model=nmos_rvt nfin=2}
T {input at the rail side, same in both} 740 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 150 0 0 {name=l25 lab=gb}
C {lab_pin.sym} 740 180 0 0 {name=l26 lab=ga}
C {lab_pin.sym} 780 210 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 780 180 0 0 {name=l28 lab=vss}
C {asap7_nfet.sym} 760 360 0 0 {name=N8 model=nmos_rvt nfin=2}
T {stacked, 2 fins} 740 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 330 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 740 360 0 0 {name=l30 lab=b}
C {lab_pin.sym} 780 390 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 780 360 0 0 {name=l32 lab=vss}
C {asap7_pfet.sym} 1520 0 0 0 {name=N9 model=pmos_rvt nfin=1}
T {equal load on both sides} 1500 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 -30 0 0 {name=l33 lab=ya}
C {lab_pin.sym} 1500 0 0 0 {name=l34 lab=ga}
C {lab_pin.sym} 1540 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l36 lab=vdd}
C {asap7_nfet.sym} 1520 360 0 0 {name=N10 model=nmos_rvt nfin=1}
T {equal load on both sides} 1500 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 330 0 0 {name=l37 lab=ya}
C {lab_pin.sym} 1500 360 0 0 {name=l38 lab=ga}
C {lab_pin.sym} 1540 390 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1540 360 0 0 {name=l40 lab=vss}
C {asap7_pfet.sym} 1900 0 0 0 {name=N11 model=pmos_rvt nfin=1}
T {equal load on both sides} 1880 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -30 0 0 {name=l41 lab=yb}
C {lab_pin.sym} 1880 0 0 0 {name=l42 lab=gb}
C {lab_pin.sym} 1920 30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l44 lab=vdd}
C {asap7_nfet.sym} 1900 360 0 0 {name=N12 model=nmos_rvt nfin=1}
T {equal load on both sides} 1880 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 330 0 0 {name=l45 lab=yb}
C {lab_pin.sym} 1880 360 0 0 {name=l46 lab=gb}
C {lab_pin.sym} 1920 390 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1920 360 0 0 {name=l48 lab=vss}
C {code_shown.sym} -300 620 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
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
