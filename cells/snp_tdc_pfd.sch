v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_tdc_pfd: PFD flop, a one on the rising ck edge, cleared by rst} -300 -260 0 0 0.4 0.4 {}
T {ckb = not ck} -20 -110 0 0 0.25 0.25 {}
T {mx, loaded while ck low, and keeper} 360 -110 0 0 0.25 0.25 {}
T {ma = nand(mx, rstb), slave gate and keeper} 1120 -110 0 0 0.25 0.25 {}
T {q = nor(s, rst)} 2260 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 410 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 450 0 0 {name=p2 lab=rst}
C {ipin.sym} -300 490 0 0 {name=p3 lab=rstb}
C {opin.sym} 2960 450 0 0 {name=p4 lab=q}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 1060 0 0 {name=p6 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=1}
T {local clock inverter} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 0 900 0 0 {name=N2 model=nmos_rvt nfin=1}
T {local clock inverter} -20 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} -20 900 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 930 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 380 0 0 0 {name=N3 model=pmos_rvt nfin=1}
T {loads a one while ck low} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=mx}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 400 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l12 lab=vdd}
C {asap7_pfet.sym} 1140 0 0 0 {name=N4 model=pmos_rvt nfin=1}
T {master nand} 1120 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 0 0 {name=l13 lab=ma}
C {lab_pin.sym} 1120 0 0 0 {name=l14 lab=mx}
C {lab_pin.sym} 1160 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1160 0 0 0 {name=l16 lab=vdd}
C {asap7_pfet.sym} 1520 0 0 0 {name=N5 model=pmos_rvt nfin=1}
T {reset forces ma high} 1500 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 -30 0 0 {name=l17 lab=ma}
C {lab_pin.sym} 1500 0 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 1540 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 1140 720 0 0 {name=N6 model=nmos_rvt nfin=2}
T {stacked, 2 fins} 1120 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 690 0 0 {name=l21 lab=ma}
C {lab_pin.sym} 1120 720 0 0 {name=l22 lab=mx}
C {lab_pin.sym} 1160 750 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 1160 720 0 0 {name=l24 lab=vss}
C {asap7_nfet.sym} 1140 900 0 0 {name=N7 model=nmos_rvt nfin=2}
T {stacked, 2 fins} 1120 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 870 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 1120 900 0 0 {name=l26 lab=rstb}
C {lab_pin.sym} 1160 930 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1160 900 0 0 {name=l28 lab=vss}
C {asap7_pfet.sym} 760 0 0 0 {name=N8 model=pmos_rvt nfin=1}
T {master keeper} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 0 0 {name=l29 lab=p1}
C {lab_pin.sym} 740 0 0 0 {name=l30 lab=ma}
C {lab_pin.sym} 780 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l32 lab=vdd}
C {asap7_pfet.sym} 380 180 0 0 {name=N9 model=pmos_rvt nfin=1}
T {keeper on while ck high} 360 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 150 0 0 {name=l33 lab=mx}
C {lab_pin.sym} 360 180 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 400 210 0 0 {name=l35 lab=p1}
C {lab_pin.sym} 400 180 0 0 {name=l36 lab=vdd}
C {asap7_nfet.sym} 380 720 0 0 {name=N10 model=nmos_rvt nfin=1}
T {keeper on while ck high} 360 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 690 0 0 {name=l37 lab=mx}
C {lab_pin.sym} 360 720 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 400 750 0 0 {name=l39 lab=n2}
C {lab_pin.sym} 400 720 0 0 {name=l40 lab=vss}
C {asap7_nfet.sym} 380 900 0 0 {name=N11 model=nmos_rvt nfin=1}
T {master keeper} 360 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 870 0 0 {name=l41 lab=n2}
C {lab_pin.sym} 360 900 0 0 {name=l42 lab=ma}
C {lab_pin.sym} 400 930 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 400 900 0 0 {name=l44 lab=vss}
C {asap7_nfet.sym} 1140 540 0 0 {name=N12 model=nmos_rvt nfin=2}
T {slave gate, sets the ck-to-q edge} 1120 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 510 0 0 {name=l45 lab=ma}
C {lab_pin.sym} 1120 540 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 1160 570 0 0 {name=l47 lab=s}
C {lab_pin.sym} 1160 540 0 0 {name=l48 lab=vss}
C {asap7_pfet.sym} 1140 360 0 0 {name=N13 model=pmos_rvt nfin=2}
T {slave gate} 1120 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 330 0 0 {name=l49 lab=ma}
C {lab_pin.sym} 1120 360 0 0 {name=l50 lab=ckb}
C {lab_pin.sym} 1160 390 0 0 {name=l51 lab=s}
C {lab_pin.sym} 1160 360 0 0 {name=l52 lab=vdd}
C {asap7_pfet.sym} 2280 0 0 0 {name=N14 model=pmos_rvt nfin=4}
T {nor pull-up, stacked, 4 fins} 2260 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 -30 0 0 {name=l53 lab=p2}
C {lab_pin.sym} 2260 0 0 0 {name=l54 lab=s}
C {lab_pin.sym} 2300 30 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2300 0 0 0 {name=l56 lab=vdd}
C {asap7_pfet.sym} 2280 180 0 0 {name=N15 model=pmos_rvt nfin=4}
T {nor pull-up, stacked, 4 fins} 2260 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 150 0 0 {name=l57 lab=q}
C {lab_pin.sym} 2260 180 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 2300 210 0 0 {name=l59 lab=p2}
C {lab_pin.sym} 2300 180 0 0 {name=l60 lab=vdd}
C {asap7_nfet.sym} 2280 900 0 0 {name=N16 model=nmos_rvt nfin=2}
T {nor pull-down} 2260 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 870 0 0 {name=l61 lab=q}
C {lab_pin.sym} 2260 900 0 0 {name=l62 lab=s}
C {lab_pin.sym} 2300 930 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2300 900 0 0 {name=l64 lab=vss}
C {asap7_nfet.sym} 2660 900 0 0 {name=N17 model=nmos_rvt nfin=2}
T {reset pull-down} 2640 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 870 0 0 {name=l65 lab=q}
C {lab_pin.sym} 2640 900 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 2680 930 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2680 900 0 0 {name=l68 lab=vss}
C {asap7_pfet.sym} 1900 0 0 0 {name=N18 model=pmos_rvt nfin=1}
T {slave keeper} 1880 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -30 0 0 {name=l69 lab=p3}
C {lab_pin.sym} 1880 0 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1920 30 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l72 lab=vdd}
C {asap7_pfet.sym} 1900 180 0 0 {name=N19 model=pmos_rvt nfin=1}
T {keeper on while ck low} 1880 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 150 0 0 {name=l73 lab=s}
C {lab_pin.sym} 1880 180 0 0 {name=l74 lab=ck}
C {lab_pin.sym} 1920 210 0 0 {name=l75 lab=p3}
C {lab_pin.sym} 1920 180 0 0 {name=l76 lab=vdd}
C {asap7_nfet.sym} 1520 720 0 0 {name=N20 model=nmos_rvt nfin=1}
T {keeper on while ck low} 1500 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 690 0 0 {name=l77 lab=s}
C {lab_pin.sym} 1500 720 0 0 {name=l78 lab=ckb}
C {lab_pin.sym} 1540 750 0 0 {name=l79 lab=n3}
C {lab_pin.sym} 1540 720 0 0 {name=l80 lab=vss}
C {asap7_nfet.sym} 1520 900 0 0 {name=N21 model=nmos_rvt nfin=1}
T {slave keeper} 1500 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 870 0 0 {name=l81 lab=n3}
C {lab_pin.sym} 1500 900 0 0 {name=l82 lab=q}
C {lab_pin.sym} 1540 930 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1540 900 0 0 {name=l84 lab=vss}
C {code_shown.sym} -300 1160 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_ck ck vss \{0.15f*cscale*wscale\}
Cw_rst rst vss \{0.15f*cscale*wscale\}
Cw_rstb rstb vss \{0.15f*cscale*wscale\}
Cw_q q vss \{0.15f*cscale*wscale\}
Cw_ckb ckb vss \{0.15f*cscale*wscale\}
Cw_ma ma vss \{0.15f*cscale*wscale\}
Cw_mx mx vss \{0.15f*cscale*wscale\}
Cw_n1 n1 vss \{0.15f*cscale*wscale\}
Cw_n2 n2 vss \{0.15f*cscale*wscale\}
Cw_n3 n3 vss \{0.15f*cscale*wscale\}
Cw_p1 p1 vss \{0.15f*cscale*wscale\}
Cw_p2 p2 vss \{0.15f*cscale*wscale\}
Cw_p3 p3 vss \{0.15f*cscale*wscale\}
Cw_s s vss \{0.15f*cscale*wscale\}
Cd_q q vss \{0.16f*cscale\}
Cd_ckb ckb vss \{0.04f*cscale\}
Cd_ma ma vss \{0.16f*cscale\}
Cd_mx mx vss \{0.06f*cscale\}
Cd_n1 n1 vss \{0.08f*cscale\}
Cd_n2 n2 vss \{0.04f*cscale\}
Cd_n3 n3 vss \{0.04f*cscale\}
Cd_p1 p1 vss \{0.04f*cscale\}
Cd_p2 p2 vss \{0.16f*cscale\}
Cd_p3 p3 vss \{0.04f*cscale\}
Cd_s s vss \{0.12f*cscale\}"}
