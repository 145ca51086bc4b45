v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ab}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=m}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rstb}
C {opin.sym} -400 160 0 0 {name=p5 lab=a}
C {opin.sym} -400 200 0 0 {name=p6 lab=da}
C {opin.sym} -400 240 0 0 {name=p7 lab=db}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=2}
T {drives da and db} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ab}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 300 0 0 0 {name=N2 model=nmos_rvt nfin=2}
T {matched to the pull-up} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ab}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 600 0 0 0 {name=N3 model=pmos_rvt nfin=1}
T {reset only, static} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=rstb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=da}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {asap7_pfet.sym} 900 0 0 0 {name=N4 model=pmos_rvt nfin=2}
T {two in series, doubled} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=u1}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {asap7_pfet.sym} 0 220 0 0 {name=N5 model=pmos_rvt nfin=2}
T {two in series, doubled} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=u1}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=b}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=da}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
C {asap7_pfet.sym} 300 220 0 0 {name=N6 model=pmos_rvt nfin=2}
T {two in series, doubled} 340 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 190 0 0 {name=l21 lab=u1}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=m}
C {lab_pin.sym} 320 250 0 0 {name=l23 lab=da}
C {lab_pin.sym} 320 220 0 0 {name=l24 lab=vdd}
C {asap7_nfet.sym} 600 220 0 0 {name=N7 model=nmos_rvt nfin=2}
T {three in series, doubled} 640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 190 0 0 {name=l25 lab=da}
C {lab_pin.sym} 580 220 0 0 {name=l26 lab=rstb}
C {lab_pin.sym} 620 250 0 0 {name=l27 lab=w1}
C {lab_pin.sym} 620 220 0 0 {name=l28 lab=vss}
C {asap7_nfet.sym} 900 220 0 0 {name=N8 model=nmos_rvt nfin=2}
T {toggle path, doubled} 940 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 190 0 0 {name=l29 lab=w1}
C {lab_pin.sym} 880 220 0 0 {name=l30 lab=a}
C {lab_pin.sym} 920 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l32 lab=vss}
C {asap7_nfet.sym} 0 440 0 0 {name=N9 model=nmos_rvt nfin=2}
T {three in series, doubled} 40 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 0 {name=l33 lab=w1}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=b}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=w2}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=vss}
C {asap7_nfet.sym} 300 440 0 0 {name=N10 model=nmos_rvt nfin=2}
T {three in series, doubled} 340 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 410 0 0 {name=l37 lab=w2}
C {lab_pin.sym} 280 440 0 0 {name=l38 lab=m}
C {lab_pin.sym} 320 470 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 440 0 0 {name=l40 lab=vss}
C {asap7_pfet.sym} 600 440 0 0 {name=N11 model=pmos_rvt nfin=1}
T {unit pull-up} 640 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 410 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 580 440 0 0 {name=l42 lab=a}
C {lab_pin.sym} 620 470 0 0 {name=l43 lab=db}
C {lab_pin.sym} 620 440 0 0 {name=l44 lab=vdd}
C {asap7_pfet.sym} 900 440 0 0 {name=N12 model=pmos_rvt nfin=1}
T {reset only, static} 940 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 410 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 880 440 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 920 470 0 0 {name=l47 lab=db}
C {lab_pin.sym} 920 440 0 0 {name=l48 lab=vdd}
C {asap7_nfet.sym} 0 660 0 0 {name=N13 model=nmos_rvt nfin=2}
T {two in series, doubled} 40 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=db}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=a}
C {lab_pin.sym} 20 690 0 0 {name=l51 lab=w3}
C {lab_pin.sym} 20 660 0 0 {name=l52 lab=vss}
C {asap7_nfet.sym} 300 660 0 0 {name=N14 model=nmos_rvt nfin=2}
T {two in series, doubled} 340 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 630 0 0 {name=l53 lab=w3}
C {lab_pin.sym} 280 660 0 0 {name=l54 lab=rstb}
C {lab_pin.sym} 320 690 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 660 0 0 {name=l56 lab=vss}
C {code_shown.sym} -400 980 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_a a vss \{0.15f*cscale*wscale\}
Cw_ab ab vss \{0.15f*cscale*wscale\}
Cw_b b vss \{0.15f*cscale*wscale\}
Cw_da da vss \{0.15f*cscale*wscale\}
Cw_db db vss \{0.15f*cscale*wscale\}
Cw_m m vss \{0.15f*cscale*wscale\}
Cw_rstb rstb vss \{0.15f*cscale*wscale\}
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
