v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_div_next: next-state logic of the divider counter} -300 -260 0 0 0.4 0.4 {}
T {c0 = not q0} -20 -110 0 0 0.25 0.25 {}
T {c1 = not q1} 360 -110 0 0 0.25 0.25 {}
T {c2 = not q2} 740 -110 0 0 0.25 0.25 {}
T {tb = nand(q2, q1), t = c <= 1} 1120 -110 0 0 0.25 0.25 {}
T {t = not tb} 1880 -110 0 0 0.25 0.25 {}
T {d0 = not(t n1 + tb q0)} 2260 -110 0 0 0.25 0.25 {}
T {xn = xnor(c1, c0) = not(c1 q0 + q1 c0)} 3020 -110 0 0 0.25 0.25 {}
T {d1 = not(t n2 + tb xn)} 3780 -110 0 0 0.25 0.25 {}
T {d2 = not(t n3 + tb c2 (c1 + c0))} -20 1270 0 0 0.25 0.25 {}
T {dl = nand(t, n0)} 1120 1270 0 0 0.25 0.25 {}
T {dz = not(c = 2)} 1880 1270 0 0 0.25 0.25 {}
T {dout = nand(zq, b), b arrives last} 3020 1270 0 0 0.25 0.25 {}
C {ipin.sym} -300 290 0 0 {name=p1 lab=q0}
C {ipin.sym} -300 330 0 0 {name=p2 lab=q1}
C {ipin.sym} -300 370 0 0 {name=p3 lab=q2}
C {ipin.sym} -300 410 0 0 {name=p4 lab=zq}
C {ipin.sym} -300 450 0 0 {name=p5 lab=b}
C {ipin.sym} -300 490 0 0 {name=p6 lab=n0}
C {ipin.sym} -300 530 0 0 {name=p7 lab=n1}
C {ipin.sym} -300 570 0 0 {name=p8 lab=n2}
C {ipin.sym} -300 610 0 0 {name=p9 lab=n3}
C {opin.sym} 4480 350 0 0 {name=p10 lab=d0}
C {opin.sym} 4480 390 0 0 {name=p11 lab=d1}
C {opin.sym} 4480 430 0 0 {name=p12 lab=d2}
C {opin.sym} 4480 470 0 0 {name=p13 lab=dl}
C {opin.sym} 4480 510 0 0 {name=p14 lab=dz}
C {opin.sym} 4480 550 0 0 {name=p15 lab=dout}
C {iopin.sym} -300 -160 0 0 {name=p16 lab=vdd}
C {iopin.sym} -300 2440 0 0 {name=p17 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=1}
T {unit} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q0}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=c0}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 0 900 0 0 {name=N2 model=nmos_rvt nfin=1}
T {unit} -20 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 2 0 {name=l5 lab=c0}
C {lab_pin.sym} -20 900 0 0 {name=l6 lab=q0}
C {lab_pin.sym} 20 930 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 900 2 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 380 0 0 0 {name=N3 model=pmos_rvt nfin=1}
T {unit} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=q1}
C {lab_pin.sym} 400 30 2 0 {name=l11 lab=c1}
C {lab_pin.sym} 400 0 2 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 380 900 0 0 {name=N4 model=nmos_rvt nfin=1}
T {unit} 360 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 870 2 0 {name=l13 lab=c1}
C {lab_pin.sym} 360 900 0 0 {name=l14 lab=q1}
C {lab_pin.sym} 400 930 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 400 900 2 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 760 0 0 0 {name=N5 model=pmos_rvt nfin=1}
T {unit} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 2 0 {name=l17 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=q2}
C {lab_pin.sym} 780 30 2 0 {name=l19 lab=c2}
C {lab_pin.sym} 780 0 2 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 760 900 0 0 {name=N6 model=nmos_rvt nfin=1}
T {unit} 740 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 870 2 0 {name=l21 lab=c2}
C {lab_pin.sym} 740 900 0 0 {name=l22 lab=q2}
C {lab_pin.sym} 780 930 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 780 900 2 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 1140 0 0 0 {name=N9 model=pmos_rvt nfin=1}
T {unit pull-up} 1120 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l26 lab=q2}
C {lab_pin.sym} 1160 30 2 0 {name=l27 lab=tb}
C {lab_pin.sym} 1160 0 2 0 {name=l28 lab=vdd}
C {asap7_pfet.sym} 1520 0 0 0 {name=N10 model=pmos_rvt nfin=1}
T {unit pull-up} 1500 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 -30 2 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l30 lab=q1}
C {lab_pin.sym} 1540 30 2 0 {name=l31 lab=tb}
C {lab_pin.sym} 1540 0 2 0 {name=l32 lab=vdd}
C {asap7_nfet.sym} 1140 720 0 0 {name=N11 model=nmos_rvt nfin=2}
T {two in series, doubled} 1120 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 690 2 0 {name=l33 lab=tb}
C {lab_pin.sym} 1120 720 0 0 {name=l34 lab=q2}
C {lab_pin.sym} 1160 750 2 0 {name=l35 lab=w1}
C {lab_pin.sym} 1160 720 2 0 {name=l36 lab=vss}
C {asap7_nfet.sym} 1140 900 0 0 {name=N12 model=nmos_rvt nfin=2}
T {two in series, doubled} 1120 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 870 2 0 {name=l37 lab=w1}
C {lab_pin.sym} 1120 900 0 0 {name=l38 lab=q1}
C {lab_pin.sym} 1160 930 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 1160 900 2 0 {name=l40 lab=vss}
C {asap7_pfet.sym} 1900 0 0 0 {name=N13 model=pmos_rvt nfin=2}
T {fanout of six gates} 1880 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -30 2 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l42 lab=tb}
C {lab_pin.sym} 1920 30 2 0 {name=l43 lab=t}
C {lab_pin.sym} 1920 0 2 0 {name=l44 lab=vdd}
C {asap7_nfet.sym} 1900 900 0 0 {name=N14 model=nmos_rvt nfin=2}
T {matched to the pull-up} 1880 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 870 2 0 {name=l45 lab=t}
C {lab_pin.sym} 1880 900 0 0 {name=l46 lab=tb}
C {lab_pin.sym} 1920 930 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 1920 900 2 0 {name=l48 lab=vss}
C {asap7_pfet.sym} 2280 0 0 0 {name=N15 model=pmos_rvt nfin=2}
T {two in series, doubled} 2260 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 -30 2 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2260 0 0 0 {name=l50 lab=t}
C {lab_pin.sym} 2300 30 2 0 {name=l51 lab=u0}
C {lab_pin.sym} 2300 0 2 0 {name=l52 lab=vdd}
C {asap7_pfet.sym} 2660 0 0 0 {name=N16 model=pmos_rvt nfin=2}
T {two in series, doubled} 2640 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 -30 2 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2640 0 0 0 {name=l54 lab=n1}
C {lab_pin.sym} 2680 30 2 0 {name=l55 lab=u0}
C {lab_pin.sym} 2680 0 2 0 {name=l56 lab=vdd}
C {asap7_pfet.sym} 2280 180 0 0 {name=N17 model=pmos_rvt nfin=2}
T {two in series, doubled} 2260 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 150 2 0 {name=l57 lab=u0}
C {lab_pin.sym} 2260 180 0 0 {name=l58 lab=tb}
C {lab_pin.sym} 2300 210 2 0 {name=l59 lab=d0}
C {lab_pin.sym} 2300 180 2 0 {name=l60 lab=vdd}
C {asap7_pfet.sym} 2660 180 0 0 {name=N18 model=pmos_rvt nfin=2}
T {two in series, doubled} 2640 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 150 2 0 {name=l61 lab=u0}
C {lab_pin.sym} 2640 180 0 0 {name=l62 lab=q0}
C {lab_pin.sym} 2680 210 2 0 {name=l63 lab=d0}
C {lab_pin.sym} 2680 180 2 0 {name=l64 lab=vdd}
C {asap7_nfet.sym} 2280 720 0 0 {name=N19 model=nmos_rvt nfin=1}
T {unit stack, not critical} 2260 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 690 2 0 {name=l65 lab=d0}
C {lab_pin.sym} 2260 720 0 0 {name=l66 lab=t}
C {lab_pin.sym} 2300 750 2 0 {name=l67 lab=v0}
C {lab_pin.sym} 2300 720 2 0 {name=l68 lab=vss}
C {asap7_nfet.sym} 2280 900 0 0 {name=N20 model=nmos_rvt nfin=1}
T {unit stack, not critical} 2260 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 870 2 0 {name=l69 lab=v0}
C {lab_pin.sym} 2260 900 0 0 {name=l70 lab=n1}
C {lab_pin.sym} 2300 930 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 2300 900 2 0 {name=l72 lab=vss}
C {asap7_nfet.sym} 2660 720 0 0 {name=N21 model=nmos_rvt nfin=1}
T {unit stack, not critical} 2640 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 690 2 0 {name=l73 lab=d0}
C {lab_pin.sym} 2640 720 0 0 {name=l74 lab=tb}
C {lab_pin.sym} 2680 750 2 0 {name=l75 lab=v1}
C {lab_pin.sym} 2680 720 2 0 {name=l76 lab=vss}
C {asap7_nfet.sym} 2660 900 0 0 {name=N22 model=nmos_rvt nfin=1}
T {unit stack, not critical} 2640 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 870 2 0 {name=l77 lab=v1}
C {lab_pin.sym} 2640 900 0 0 {name=l78 lab=q0}
C {lab_pin.sym} 2680 930 2 0 {name=l79 lab=vss}
C {lab_pin.sym} 2680 900 2 0 {name=l80 lab=vss}
C {asap7_pfet.sym} 3040 0 0 0 {name=N23 model=pmos_rvt nfin=2}
T {two in series, doubled} 3020 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 -30 2 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l82 lab=c1}
C {lab_pin.sym} 3060 30 2 0 {name=l83 lab=u1}
C {lab_pin.sym} 3060 0 2 0 {name=l84 lab=vdd}
C {asap7_pfet.sym} 3420 0 0 0 {name=N24 model=pmos_rvt nfin=2}
T {two in series, doubled} 3400 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 -30 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} 3400 0 0 0 {name=l86 lab=q0}
C {lab_pin.sym} 3440 30 2 0 {name=l87 lab=u1}
C {lab_pin.sym} 3440 0 2 0 {name=l88 lab=vdd}
C {asap7_pfet.sym} 3040 180 0 0 {name=N25 model=pmos_rvt nfin=2}
T {two in series, doubled} 3020 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 150 2 0 {name=l89 lab=u1}
C {lab_pin.sym} 3020 180 0 0 {name=l90 lab=q1}
C {lab_pin.sym} 3060 210 2 0 {name=l91 lab=xn}
C {lab_pin.sym} 3060 180 2 0 {name=l92 lab=vdd}
C {asap7_pfet.sym} 3420 180 0 0 {name=N26 model=pmos_rvt nfin=2}
T {two in series, doubled} 3400 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 150 2 0 {name=l93 lab=u1}
C {lab_pin.sym} 3400 180 0 0 {name=l94 lab=c0}
C {lab_pin.sym} 3440 210 2 0 {name=l95 lab=xn}
C {lab_pin.sym} 3440 180 2 0 {name=l96 lab=vdd}
C {asap7_nfet.sym} 3040 720 0 0 {name=N27 model=nmos_rvt nfin=1}
T {unit stack, not critical} 3020 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 690 2 0 {name=l97 lab=xn}
C {lab_pin.sym} 3020 720 0 0 {name=l98 lab=c1}
C {lab_pin.sym} 3060 750 2 0 {name=l99 lab=v2}
C {lab_pin.sym} 3060 720 2 0 {name=l100 lab=vss}
C {asap7_nfet.sym} 3040 900 0 0 {name=N28 model=nmos_rvt nfin=1}
T {unit stack, not critical} 3020 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 870 2 0 {name=l101 lab=v2}
C {lab_pin.sym} 3020 900 0 0 {name=l102 lab=q0}
C {lab_pin.sym} 3060 930 2 0 {name=l103 lab=vss}
C {lab_pin.sym} 3060 900 2 0 {name=l104 lab=vss}
C {asap7_nfet.sym} 3420 720 0 0 {name=N29 model=nmos_rvt nfin=1}
T {unit stack, not critical} 3400 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 690 2 0 {name=l105 lab=xn}
C {lab_pin.sym} 3400 720 0 0 {name=l106 lab=q1}
C {lab_pin.sym} 3440 750 2 0 {name=l107 lab=v3}
C {lab_pin.sym} 3440 720 2 0 {name=l108 lab=vss}
C {asap7_nfet.sym} 3420 900 0 0 {name=N30 model=nmos_rvt nfin=1}
T {unit stack, not critical} 3400 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 870 2 0 {name=l109 lab=v3}
C {lab_pin.sym} 3400 900 0 0 {name=l110 lab=c0}
C {lab_pin.sym} 3440 930 2 0 {name=l111 lab=vss}
C {lab_pin.sym} 3440 900 2 0 {name=l112 lab=vss}
C {asap7_pfet.sym} 3800 0 0 0 {name=N31 model=pmos_rvt nfin=2}
T {two in series, doubled} 3780 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 3820 -30 2 0 {name=l113 lab=vdd}
C {lab_pin.sym} 3780 0 0 0 {name=l114 lab=t}
C {lab_pin.sym} 3820 30 2 0 {name=l115 lab=u2}
C {lab_pin.sym} 3820 0 2 0 {name=l116 lab=vdd}
C {asap7_pfet.sym} 4180 0 0 0 {name=N32 model=pmos_rvt nfin=2}
T {two in series, doubled} 4160 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 -30 2 0 {name=l117 lab=vdd}
C {lab_pin.sym} 4160 0 0 0 {name=l118 lab=n2}
C {lab_pin.sym} 4200 30 2 0 {name=l119 lab=u2}
C {lab_pin.sym} 4200 0 2 0 {name=l120 lab=vdd}
C {asap7_pfet.sym} 3800 180 0 0 {name=N33 model=pmos_rvt nfin=2}
T {two in series, doubled} 3780 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 3820 150 2 0 {name=l121 lab=u2}
C {lab_pin.sym} 3780 180 0 0 {name=l122 lab=tb}
C {lab_pin.sym} 3820 210 2 0 {name=l123 lab=d1}
C {lab_pin.sym} 3820 180 2 0 {name=l124 lab=vdd}
C {asap7_pfet.sym} 4180 180 0 0 {name=N34 model=pmos_rvt nfin=2}
T {two in series, doubled} 4160 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 150 2 0 {name=l125 lab=u2}
C {lab_pin.sym} 4160 180 0 0 {name=l126 lab=xn}
C {lab_pin.sym} 4200 210 2 0 {name=l127 lab=d1}
C {lab_pin.sym} 4200 180 2 0 {name=l128 lab=vdd}
C {asap7_nfet.sym} 3800 720 0 0 {name=N35 model=nmos_rvt nfin=1}
T {unit stack, not critical} 3780 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 3820 690 2 0 {name=l129 lab=d1}
C {lab_pin.sym} 3780 720 0 0 {name=l130 lab=t}
C {lab_pin.sym} 3820 750 2 0 {name=l131 lab=v4}
C {lab_pin.sym} 3820 720 2 0 {name=l132 lab=vss}
C {asap7_nfet.sym} 3800 900 0 0 {name=N36 model=nmos_rvt nfin=1}
T {unit stack, not critical} 3780 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 3820 870 2 0 {name=l133 lab=v4}
C {lab_pin.sym} 3780 900 0 0 {name=l134 lab=n2}
C {lab_pin.sym} 3820 930 2 0 {name=l135 lab=vss}
C {lab_pin.sym} 3820 900 2 0 {name=l136 lab=vss}
C {asap7_nfet.sym} 4180 720 0 0 {name=N37 model=nmos_rvt nfin=1}
T {unit stack, not critical} 4160 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 690 2 0 {name=l137 lab=d1}
C {lab_pin.sym} 4160 720 0 0 {name=l138 lab=tb}
C {lab_pin.sym} 4200 750 2 0 {name=l139 lab=v5}
C {lab_pin.sym} 4200 720 2 0 {name=l140 lab=vss}
C {asap7_nfet.sym} 4180 900 0 0 {name=N38 model=nmos_rvt nfin=1}
T {unit stack, not critical} 4160 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 870 2 0 {name=l141 lab=v5}
C {lab_pin.sym} 4160 900 0 0 {name=l142 lab=xn}
C {lab_pin.sym} 4200 930 2 0 {name=l143 lab=vss}
C {lab_pin.sym} 4200 900 2 0 {name=l144 lab=vss}
C {asap7_pfet.sym} 0 1380 0 0 {name=N39 model=pmos_rvt nfin=2}
T {two in series, doubled} -20 1442 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1350 2 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1380 0 0 {name=l146 lab=t}
C {lab_pin.sym} 20 1410 2 0 {name=l147 lab=u3}
C {lab_pin.sym} 20 1380 2 0 {name=l148 lab=vdd}
C {asap7_pfet.sym} 380 1380 0 0 {name=N40 model=pmos_rvt nfin=2}
T {two in series, doubled} 360 1442 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1350 2 0 {name=l149 lab=vdd}
C {lab_pin.sym} 360 1380 0 0 {name=l150 lab=n3}
C {lab_pin.sym} 400 1410 2 0 {name=l151 lab=u3}
C {lab_pin.sym} 400 1380 2 0 {name=l152 lab=vdd}
C {asap7_pfet.sym} 0 1560 0 0 {name=N41 model=pmos_rvt nfin=2}
T {two in series, doubled} -20 1622 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 2 0 {name=l153 lab=u3}
C {lab_pin.sym} -20 1560 0 0 {name=l154 lab=tb}
C {lab_pin.sym} 20 1590 2 0 {name=l155 lab=d2}
C {lab_pin.sym} 20 1560 2 0 {name=l156 lab=vdd}
C {asap7_pfet.sym} 380 1560 0 0 {name=N42 model=pmos_rvt nfin=2}
T {two in series, doubled} 360 1622 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1530 2 0 {name=l157 lab=u3}
C {lab_pin.sym} 360 1560 0 0 {name=l158 lab=c2}
C {lab_pin.sym} 400 1590 2 0 {name=l159 lab=d2}
C {lab_pin.sym} 400 1560 2 0 {name=l160 lab=vdd}
C {asap7_pfet.sym} 760 1560 0 0 {name=N43 model=pmos_rvt nfin=3}
T {three in series, tripled} 740 1622 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1530 2 0 {name=l161 lab=u3}
C {lab_pin.sym} 740 1560 0 0 {name=l162 lab=c1}
C {lab_pin.sym} 780 1590 2 0 {name=l163 lab=u4}
C {lab_pin.sym} 780 1560 2 0 {name=l164 lab=vdd}
C {asap7_pfet.sym} 0 1740 0 0 {name=N44 model=pmos_rvt nfin=3}
T {three in series, tripled} -20 1802 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1710 2 0 {name=l165 lab=u4}
C {lab_pin.sym} -20 1740 0 0 {name=l166 lab=c0}
C {lab_pin.sym} 20 1770 2 0 {name=l167 lab=d2}
C {lab_pin.sym} 20 1740 2 0 {name=l168 lab=vdd}
C {asap7_nfet.sym} 0 2100 0 0 {name=N45 model=nmos_rvt nfin=1}
T {unit stack, not critical} -20 2162 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 2 0 {name=l169 lab=d2}
C {lab_pin.sym} -20 2100 0 0 {name=l170 lab=t}
C {lab_pin.sym} 20 2130 2 0 {name=l171 lab=v6}
C {lab_pin.sym} 20 2100 2 0 {name=l172 lab=vss}
C {asap7_nfet.sym} 0 2280 0 0 {name=N46 model=nmos_rvt nfin=1}
T {unit stack, not critical} -20 2342 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2250 2 0 {name=l173 lab=v6}
C {lab_pin.sym} -20 2280 0 0 {name=l174 lab=n3}
C {lab_pin.sym} 20 2310 2 0 {name=l175 lab=vss}
C {lab_pin.sym} 20 2280 2 0 {name=l176 lab=vss}
C {asap7_nfet.sym} 0 1920 0 0 {name=N47 model=nmos_rvt nfin=2}
T {three in series, doubled} -20 1982 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1890 2 0 {name=l177 lab=d2}
C {lab_pin.sym} -20 1920 0 0 {name=l178 lab=tb}
C {lab_pin.sym} 20 1950 2 0 {name=l179 lab=v7}
C {lab_pin.sym} 20 1920 2 0 {name=l180 lab=vss}
C {asap7_nfet.sym} 380 2100 0 0 {name=N48 model=nmos_rvt nfin=2}
T {three in series, doubled} 360 2162 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2070 2 0 {name=l181 lab=v7}
C {lab_pin.sym} 360 2100 0 0 {name=l182 lab=c2}
C {lab_pin.sym} 400 2130 2 0 {name=l183 lab=v8}
C {lab_pin.sym} 400 2100 2 0 {name=l184 lab=vss}
C {asap7_nfet.sym} 380 2280 0 0 {name=N49 model=nmos_rvt nfin=2}
T {three in series, doubled} 360 2342 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2250 2 0 {name=l185 lab=v8}
C {lab_pin.sym} 360 2280 0 0 {name=l186 lab=c1}
C {lab_pin.sym} 400 2310 2 0 {name=l187 lab=vss}
C {lab_pin.sym} 400 2280 2 0 {name=l188 lab=vss}
C {asap7_nfet.sym} 760 2280 0 0 {name=N50 model=nmos_rvt nfin=2}
T {three in series, doubled} 740 2342 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 2250 2 0 {name=l189 lab=v8}
C {lab_pin.sym} 740 2280 0 0 {name=l190 lab=c0}
C {lab_pin.sym} 780 2310 2 0 {name=l191 lab=vss}
C {lab_pin.sym} 780 2280 2 0 {name=l192 lab=vss}
C {asap7_pfet.sym} 1140 1380 0 0 {name=N51 model=pmos_rvt nfin=1}
T {unit pull-up} 1120 1442 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 1350 2 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1120 1380 0 0 {name=l194 lab=t}
C {lab_pin.sym} 1160 1410 2 0 {name=l195 lab=dl}
C {lab_pin.sym} 1160 1380 2 0 {name=l196 lab=vdd}
C {asap7_pfet.sym} 1520 1380 0 0 {name=N52 model=pmos_rvt nfin=1}
T {unit pull-up} 1500 1442 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 1350 2 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1500 1380 0 0 {name=l198 lab=n0}
C {lab_pin.sym} 1540 1410 2 0 {name=l199 lab=dl}
C {lab_pin.sym} 1540 1380 2 0 {name=l200 lab=vdd}
C {asap7_nfet.sym} 1140 2100 0 0 {name=N53 model=nmos_rvt nfin=1}
T {unit stack, not critical} 1120 2162 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 2070 2 0 {name=l201 lab=dl}
C {lab_pin.sym} 1120 2100 0 0 {name=l202 lab=t}
C {lab_pin.sym} 1160 2130 2 0 {name=l203 lab=v9}
C {lab_pin.sym} 1160 2100 2 0 {name=l204 lab=vss}
C {asap7_nfet.sym} 1140 2280 0 0 {name=N54 model=nmos_rvt nfin=1}
T {unit stack, not critical} 1120 2342 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 2250 2 0 {name=l205 lab=v9}
C {lab_pin.sym} 1120 2280 0 0 {name=l206 lab=n0}
C {lab_pin.sym} 1160 2310 2 0 {name=l207 lab=vss}
C {lab_pin.sym} 1160 2280 2 0 {name=l208 lab=vss}
C {asap7_pfet.sym} 1900 1380 0 0 {name=N55 model=pmos_rvt nfin=1}
T {unit pull-up} 1880 1442 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1350 2 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1880 1380 0 0 {name=l210 lab=q2}
C {lab_pin.sym} 1920 1410 2 0 {name=l211 lab=dz}
C {lab_pin.sym} 1920 1380 2 0 {name=l212 lab=vdd}
C {asap7_pfet.sym} 2280 1380 0 0 {name=N56 model=pmos_rvt nfin=1}
T {unit pull-up} 2260 1442 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 1350 2 0 {name=l213 lab=vdd}
C {lab_pin.sym} 2260 1380 0 0 {name=l214 lab=c1}
C {lab_pin.sym} 2300 1410 2 0 {name=l215 lab=dz}
C {lab_pin.sym} 2300 1380 2 0 {name=l216 lab=vdd}
C {asap7_pfet.sym} 2660 1380 0 0 {name=N57 model=pmos_rvt nfin=1}
T {unit pull-up} 2640 1442 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 1350 2 0 {name=l217 lab=vdd}
C {lab_pin.sym} 2640 1380 0 0 {name=l218 lab=q0}
C {lab_pin.sym} 2680 1410 2 0 {name=l219 lab=dz}
C {lab_pin.sym} 2680 1380 2 0 {name=l220 lab=vdd}
C {asap7_nfet.sym} 1900 1920 0 0 {name=N58 model=nmos_rvt nfin=2}
T {three in series, doubled} 1880 1982 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1890 2 0 {name=l221 lab=dz}
C {lab_pin.sym} 1880 1920 0 0 {name=l222 lab=q2}
C {lab_pin.sym} 1920 1950 2 0 {name=l223 lab=v10}
C {lab_pin.sym} 1920 1920 2 0 {name=l224 lab=vss}
C {asap7_nfet.sym} 1900 2100 0 0 {name=N59 model=nmos_rvt nfin=2}
T {three in series, doubled} 1880 2162 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 2070 2 0 {name=l225 lab=v10}
C {lab_pin.sym} 1880 2100 0 0 {name=l226 lab=c1}
C {lab_pin.sym} 1920 2130 2 0 {name=l227 lab=v11}
C {lab_pin.sym} 1920 2100 2 0 {name=l228 lab=vss}
C {asap7_nfet.sym} 1900 2280 0 0 {name=N60 model=nmos_rvt nfin=2}
T {three in series, doubled} 1880 2342 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 2250 2 0 {name=l229 lab=v11}
C {lab_pin.sym} 1880 2280 0 0 {name=l230 lab=q0}
C {lab_pin.sym} 1920 2310 2 0 {name=l231 lab=vss}
C {lab_pin.sym} 1920 2280 2 0 {name=l232 lab=vss}
C {asap7_pfet.sym} 3040 1380 0 0 {name=N61 model=pmos_rvt nfin=2}
T {release edge into the output flop} 3020 1442 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 1350 2 0 {name=l233 lab=vdd}
C {lab_pin.sym} 3020 1380 0 0 {name=l234 lab=zq}
C {lab_pin.sym} 3060 1410 2 0 {name=l235 lab=dout}
C {lab_pin.sym} 3060 1380 2 0 {name=l236 lab=vdd}
C {asap7_pfet.sym} 3420 1380 0 0 {name=N62 model=pmos_rvt nfin=2}
T {release edge into the output flop} 3400 1442 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 1350 2 0 {name=l237 lab=vdd}
C {lab_pin.sym} 3400 1380 0 0 {name=l238 lab=b}
C {lab_pin.sym} 3440 1410 2 0 {name=l239 lab=dout}
C {lab_pin.sym} 3440 1380 2 0 {name=l240 lab=vdd}
C {asap7_nfet.sym} 3040 2100 0 0 {name=N63 model=nmos_rvt nfin=2}
T {two in series, doubled, b nearest the output} 3020 2162 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 2070 2 0 {name=l241 lab=dout}
C {lab_pin.sym} 3020 2100 0 0 {name=l242 lab=b}
C {lab_pin.sym} 3060 2130 2 0 {name=l243 lab=v12}
C {lab_pin.sym} 3060 2100 2 0 {name=l244 lab=vss}
C {asap7_nfet.sym} 3040 2280 0 0 {name=N64 model=nmos_rvt nfin=2}
T {two in series, doubled} 3020 2342 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 2250 2 0 {name=l245 lab=v12}
C {lab_pin.sym} 3020 2280 0 0 {name=l246 lab=zq}
C {lab_pin.sym} 3060 2310 2 0 {name=l247 lab=vss}
C {lab_pin.sym} 3060 2280 2 0 {name=l248 lab=vss}
C {code_shown.sym} -300 2540 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_q0 q0 vss \{0.15f*cscale*wscale\}
Cw_q1 q1 vss \{0.15f*cscale*wscale\}
Cw_q2 q2 vss \{0.15f*cscale*wscale\}
Cw_zq zq vss \{0.15f*cscale*wscale\}
Cw_b b vss \{0.15f*cscale*wscale\}
Cw_n0 n0 vss \{0.15f*cscale*wscale\}
Cw_n1 n1 vss \{0.15f*cscale*wscale\}
Cw_n2 n2 vss \{0.15f*cscale*wscale\}
Cw_n3 n3 vss \{0.15f*cscale*wscale\}
Cw_d0 d0 vss \{0.15f*cscale*wscale\}
Cw_d1 d1 vss \{0.15f*cscale*wscale\}
Cw_d2 d2 vss \{0.15f*cscale*wscale\}
Cw_dl dl vss \{0.15f*cscale*wscale\}
Cw_dz dz vss \{0.15f*cscale*wscale\}
Cw_dout dout vss \{0.15f*cscale*wscale\}
Cw_c0 c0 vss \{0.15f*cscale*wscale\}
Cw_c1 c1 vss \{0.15f*cscale*wscale\}
Cw_c2 c2 vss \{0.15f*cscale*wscale\}
Cw_tb tb vss \{0.15f*cscale*wscale\}
Cw_w1 w1 vss \{0.15f*cscale*wscale\}
Cw_t t vss \{0.15f*cscale*wscale\}
Cw_u0 u0 vss \{0.15f*cscale*wscale\}
Cw_v0 v0 vss \{0.15f*cscale*wscale\}
Cw_v1 v1 vss \{0.15f*cscale*wscale\}
Cw_u1 u1 vss \{0.15f*cscale*wscale\}
Cw_xn xn vss \{0.15f*cscale*wscale\}
Cw_v2 v2 vss \{0.15f*cscale*wscale\}
Cw_v3 v3 vss \{0.15f*cscale*wscale\}
Cw_u2 u2 vss \{0.15f*cscale*wscale\}
Cw_v4 v4 vss \{0.15f*cscale*wscale\}
Cw_v5 v5 vss \{0.15f*cscale*wscale\}
Cw_u3 u3 vss \{0.15f*cscale*wscale\}
Cw_u4 u4 vss \{0.15f*cscale*wscale\}
Cw_v6 v6 vss \{0.15f*cscale*wscale\}
Cw_v7 v7 vss \{0.15f*cscale*wscale\}
Cw_v8 v8 vss \{0.15f*cscale*wscale\}
Cw_v9 v9 vss \{0.15f*cscale*wscale\}
Cw_v10 v10 vss \{0.15f*cscale*wscale\}
Cw_v11 v11 vss \{0.15f*cscale*wscale\}
Cw_v12 v12 vss \{0.15f*cscale*wscale\}
Cd_d0 d0 vss \{0.12f*cscale\}
Cd_d1 d1 vss \{0.12f*cscale\}
Cd_d2 d2 vss \{0.20f*cscale\}
Cd_dl dl vss \{0.06f*cscale\}
Cd_dz dz vss \{0.10f*cscale\}
Cd_dout dout vss \{0.12f*cscale\}
Cd_c0 c0 vss \{0.04f*cscale\}
Cd_c1 c1 vss \{0.04f*cscale\}
Cd_c2 c2 vss \{0.04f*cscale\}
Cd_tb tb vss \{0.08f*cscale\}
Cd_w1 w1 vss \{0.08f*cscale\}
Cd_t t vss \{0.08f*cscale\}
Cd_u0 u0 vss \{0.16f*cscale\}
Cd_v0 v0 vss \{0.04f*cscale\}
Cd_v1 v1 vss \{0.04f*cscale\}
Cd_u1 u1 vss \{0.16f*cscale\}
Cd_xn xn vss \{0.12f*cscale\}
Cd_v2 v2 vss \{0.04f*cscale\}
Cd_v3 v3 vss \{0.04f*cscale\}
Cd_u2 u2 vss \{0.16f*cscale\}
Cd_v4 v4 vss \{0.04f*cscale\}
Cd_v5 v5 vss \{0.04f*cscale\}
Cd_u3 u3 vss \{0.22f*cscale\}
Cd_u4 u4 vss \{0.12f*cscale\}
Cd_v6 v6 vss \{0.04f*cscale\}
Cd_v7 v7 vss \{0.08f*cscale\}
Cd_v8 v8 vss \{0.12f*cscale\}
Cd_v9 v9 vss \{0.04f*cscale\}
Cd_v10 v10 vss \{0.08f*cscale\}
Cd_v11 v11 vss \{0.08f*cscale\}
Cd_v12 v12 vss \{0.08f*cscale\}"}
