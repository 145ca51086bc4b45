v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_div_psclogic: prescaler logic, a = not ab, da = not(rstb (a + b m)), db = nand(a, rstb)} -300 -260 0 0 0.4 0.4 {}
T {a = not ab} -20 -110 0 0 0.25 0.25 {}
T {da = not(rstb (a + b m))} 360 -110 0 0 0.25 0.25 {}
T {db = nand(a, rstb)} 1120 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 210 0 0 {name=p1 lab=ab}
C {ipin.sym} -300 250 0 0 {name=p2 lab=b}
C {ipin.sym} -300 290 0 0 {name=p3 lab=m}
C {ipin.sym} -300 330 0 0 {name=p4 lab=rstb}
C {opin.sym} 1820 230 0 0 {name=p5 lab=a}
C {opin.sym} 1820 270 0 0 {name=p6 lab=da}
C {opin.sym} 1820 310 0 0 {name=p7 lab=db}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 700 0 0 {name=p9 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=2}
T {drives da and db} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ab}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 0 540 0 0 {name=N2 model=nmos_rvt nfin=2}
T {matched to the pull-up} -20 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 510 2 0 {name=l5 lab=a}
C {lab_pin.sym} -20 540 0 0 {name=l6 lab=ab}
C {lab_pin.sym} 20 570 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 540 2 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 380 0 0 0 {name=N3 model=pmos_rvt nfin=1}
T {reset only, static} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=rstb}
C {lab_pin.sym} 400 30 2 0 {name=l11 lab=da}
C {lab_pin.sym} 400 0 2 0 {name=l12 lab=vdd}
C {asap7_pfet.sym} 760 0 0 0 {name=N4 model=pmos_rvt nfin=2}
T {two in series, doubled} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 780 30 2 0 {name=l15 lab=u1}
C {lab_pin.sym} 780 0 2 0 {name=l16 lab=vdd}
C {asap7_pfet.sym} 380 180 0 0 {name=N5 model=pmos_rvt nfin=2}
T {two in series, doubled} 360 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 150 2 0 {name=l17 lab=u1}
C {lab_pin.sym} 360 180 0 0 {name=l18 lab=b}
C {lab_pin.sym} 400 210 2 0 {name=l19 lab=da}
C {lab_pin.sym} 400 180 2 0 {name=l20 lab=vdd}
C {asap7_pfet.sym} 760 180 0 0 {name=N6 model=pmos_rvt nfin=2}
T {two in series, doubled} 740 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 150 2 0 {name=l21 lab=u1}
C {lab_pin.sym} 740 180 0 0 {name=l22 lab=m}
C {lab_pin.sym} 780 210 2 0 {name=l23 lab=da}
C {lab_pin.sym} 780 180 2 0 {name=l24 lab=vdd}
C {asap7_nfet.sym} 380 360 0 0 {name=N7 model=nmos_rvt nfin=2}
T {three in series, doubled} 360 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 330 2 0 {name=l25 lab=da}
C {lab_pin.sym} 360 360 0 0 {name=l26 lab=rstb}
C {lab_pin.sym} 400 390 2 0 {name=l27 lab=w1}
C {lab_pin.sym} 400 360 2 0 {name=l28 lab=vss}
C {asap7_nfet.sym} 380 540 0 0 {name=N8 model=nmos_rvt nfin=2}
T {toggle path, doubled} 360 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 510 2 0 {name=l29 lab=w1}
C {lab_pin.sym} 360 540 0 0 {name=l30 lab=a}
C {lab_pin.sym} 400 570 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 400 540 2 0 {name=l32 lab=vss}
C {asap7_nfet.sym} 760 360 0 0 {name=N9 model=nmos_rvt nfin=2}
T {three in series, doubled} 740 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 330 2 0 {name=l33 lab=w1}
C {lab_pin.sym} 740 360 0 0 {name=l34 lab=b}
C {lab_pin.sym} 780 390 2 0 {name=l35 lab=w2}
C {lab_pin.sym} 780 360 2 0 {name=l36 lab=vss}
C {asap7_nfet.sym} 760 540 0 0 {name=N10 model=nmos_rvt nfin=2}
T {three in series, doubled} 740 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 510 2 0 {name=l37 lab=w2}
C {lab_pin.sym} 740 540 0 0 {name=l38 lab=m}
C {lab_pin.sym} 780 570 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 780 540 2 0 {name=l40 lab=vss}
C {asap7_pfet.sym} 1140 0 0 0 {name=N11 model=pmos_rvt nfin=1}
T {unit pull-up} 1120 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 2 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l42 lab=a}
C {lab_pin.sym} 1160 30 2 0 {name=l43 lab=db}
C {lab_pin.sym} 1160 0 2 0 {name=l44 lab=vdd}
C {asap7_pfet.sym} 1520 0 0 0 {name=N12 model=pmos_rvt nfin=1}
T {reset only, static} 1500 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 -30 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 1540 30 2 0 {name=l47 lab=db}
C {lab_pin.sym} 1540 0 2 0 {name=l48 lab=vdd}
C {asap7_nfet.sym} 1140 360 0 0 {name=N13 model=nmos_rvt nfin=2}
T {two in series, doubled} 1120 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 330 2 0 {name=l49 lab=db}
C {lab_pin.sym} 1120 360 0 0 {name=l50 lab=a}
C {lab_pin.sym} 1160 390 2 0 {name=l51 lab=w3}
C {lab_pin.sym} 1160 360 2 0 {name=l52 lab=vss}
C {asap7_nfet.sym} 1140 540 0 0 {name=N14 model=nmos_rvt nfin=2}
T {two in series, doubled} 1120 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 510 2 0 {name=l53 lab=w3}
C {lab_pin.sym} 1120 540 0 0 {name=l54 lab=rstb}
C {lab_pin.sym} 1160 570 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 1160 540 2 0 {name=l56 lab=vss}
C {code_shown.sym} -300 800 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_ab ab vss \{0.15f*cscale*wscale\}
Cw_b b vss \{0.15f*cscale*wscale\}
Cw_m m vss \{0.15f*cscale*wscale\}
Cw_rstb rstb vss \{0.15f*cscale*wscale\}
Cw_a a vss \{0.15f*cscale*wscale\}
Cw_da da vss \{0.15f*cscale*wscale\}
Cw_db db vss \{0.15f*cscale*wscale\}
Cw_u1 u1 vss \{0.15f*cscale*wscale\}
Cw_w1 w1 vss \{0.15f*cscale*wscale\}
Cw_w2 w2 vss \{0.15f*cscale*wscale\}
Cw_w3 w3 vss \{0.15f*cscale*wscale\}
Cd_a a vss \{0.08f*cscale\}
Cd_da da vss \{0.14f*cscale\}
Cd_db db vss \{0.08f*cscale\}
Cd_u1 u1 vss \{0.12f*cscale\}
Cd_w1 w1 vss \{0.12f*cscale\}
Cd_w2 w2 vss \{0.08f*cscale\}
Cd_w3 w3 vss \{0.08f*cscale\}"}
