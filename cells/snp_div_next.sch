v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=q0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=q1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=q2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=zq}
C {ipin.sym} -400 160 0 0 {name=p5 lab=b}
C {ipin.sym} -400 200 0 0 {name=p6 lab=n0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=n1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=n2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=n3}
C {opin.sym} -400 360 0 0 {name=p10 lab=d0}
C {opin.sym} -400 400 0 0 {name=p11 lab=d1}
C {opin.sym} -400 440 0 0 {name=p12 lab=d2}
C {opin.sym} -400 480 0 0 {name=p13 lab=dl}
C {opin.sym} -400 520 0 0 {name=p14 lab=dz}
C {opin.sym} -400 560 0 0 {name=p15 lab=dout}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=1}
T {unit} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=c0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 300 0 0 0 {name=N2 model=nmos_rvt nfin=1}
T {unit} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=c0}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=q0}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 600 0 0 0 {name=N3 model=pmos_rvt nfin=1}
T {unit} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=q1}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=c1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 900 0 0 0 {name=N4 model=nmos_rvt nfin=1}
T {unit} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=c1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=q1}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 0 220 0 0 {name=N5 model=pmos_rvt nfin=1}
T {unit} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=q2}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=c2}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 300 220 0 0 {name=N6 model=nmos_rvt nfin=1}
T {unit} 340 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 190 0 0 {name=l21 lab=c2}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=q2}
C {lab_pin.sym} 320 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 220 0 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 600 220 0 0 {name=N9 model=pmos_rvt nfin=1}
T {unit pull-up} 640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 220 0 0 {name=l26 lab=q2}
C {lab_pin.sym} 620 250 0 0 {name=l27 lab=tb}
C {lab_pin.sym} 620 220 0 0 {name=l28 lab=vdd}
C {asap7_pfet.sym} 900 220 0 0 {name=N10 model=pmos_rvt nfin=1}
T {unit pull-up} 940 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 190 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 880 220 0 0 {name=l30 lab=q1}
C {lab_pin.sym} 920 250 0 0 {name=l31 lab=tb}
C {lab_pin.sym} 920 220 0 0 {name=l32 lab=vdd}
C {asap7_nfet.sym} 0 440 0 0 {name=N11 model=nmos_rvt nfin=2}
T {two in series, doubled} 40 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 0 {name=l33 lab=tb}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=q2}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=w1}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=vss}
C {asap7_nfet.sym} 300 440 0 0 {name=N12 model=nmos_rvt nfin=2}
T {two in series, doubled} 340 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 410 0 0 {name=l37 lab=w1}
C {lab_pin.sym} 280 440 0 0 {name=l38 lab=q1}
C {lab_pin.sym} 320 470 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 440 0 0 {name=l40 lab=vss}
C {asap7_pfet.sym} 600 440 0 0 {name=N13 model=pmos_rvt nfin=2}
T {fanout of six gates} 640 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 410 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 580 440 0 0 {name=l42 lab=tb}
C {lab_pin.sym} 620 470 0 0 {name=l43 lab=t}
C {lab_pin.sym} 620 440 0 0 {name=l44 lab=vdd}
C {asap7_nfet.sym} 900 440 0 0 {name=N14 model=nmos_rvt nfin=2}
T {matched to the pull-up} 940 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 410 0 0 {name=l45 lab=t}
C {lab_pin.sym} 880 440 0 0 {name=l46 lab=tb}
C {lab_pin.sym} 920 470 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 440 0 0 {name=l48 lab=vss}
C {asap7_pfet.sym} 0 660 0 0 {name=N15 model=pmos_rvt nfin=2}
T {two in series, doubled} 40 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=t}
C {lab_pin.sym} 20 690 0 0 {name=l51 lab=u0}
C {lab_pin.sym} 20 660 0 0 {name=l52 lab=vdd}
C {asap7_pfet.sym} 300 660 0 0 {name=N16 model=pmos_rvt nfin=2}
T {two in series, doubled} 340 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 630 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 280 660 0 0 {name=l54 lab=n1}
C {lab_pin.sym} 320 690 0 0 {name=l55 lab=u0}
C {lab_pin.sym} 320 660 0 0 {name=l56 lab=vdd}
C {asap7_pfet.sym} 600 660 0 0 {name=N17 model=pmos_rvt nfin=2}
T {two in series, doubled} 640 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 0 {name=l57 lab=u0}
C {lab_pin.sym} 580 660 0 0 {name=l58 lab=tb}
C {lab_pin.sym} 620 690 0 0 {name=l59 lab=d0}
C {lab_pin.sym} 620 660 0 0 {name=l60 lab=vdd}
C {asap7_pfet.sym} 900 660 0 0 {name=N18 model=pmos_rvt nfin=2}
T {two in series, doubled} 940 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 630 0 0 {name=l61 lab=u0}
C {lab_pin.sym} 880 660 0 0 {name=l62 lab=q0}
C {lab_pin.sym} 920 690 0 0 {name=l63 lab=d0}
C {lab_pin.sym} 920 660 0 0 {name=l64 lab=vdd}
C {asap7_nfet.sym} 0 880 0 0 {name=N19 model=nmos_rvt nfin=1}
T {unit stack, not critical} 40 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 0 {name=l65 lab=d0}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=t}
C {lab_pin.sym} 20 910 0 0 {name=l67 lab=v0}
C {lab_pin.sym} 20 880 0 0 {name=l68 lab=vss}
C {asap7_nfet.sym} 300 880 0 0 {name=N20 model=nmos_rvt nfin=1}
T {unit stack, not critical} 340 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 850 0 0 {name=l69 lab=v0}
C {lab_pin.sym} 280 880 0 0 {name=l70 lab=n1}
C {lab_pin.sym} 320 910 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 880 0 0 {name=l72 lab=vss}
C {asap7_nfet.sym} 600 880 0 0 {name=N21 model=nmos_rvt nfin=1}
T {unit stack, not critical} 640 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 850 0 0 {name=l73 lab=d0}
C {lab_pin.sym} 580 880 0 0 {name=l74 lab=tb}
C {lab_pin.sym} 620 910 0 0 {name=l75 lab=v1}
C {lab_pin.sym} 620 880 0 0 {name=l76 lab=vss}
C {asap7_nfet.sym} 900 880 0 0 {name=N22 model=nmos_rvt nfin=1}
T {unit stack, not critical} 940 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 850 0 0 {name=l77 lab=v1}
C {lab_pin.sym} 880 880 0 0 {name=l78 lab=q0}
C {lab_pin.sym} 920 910 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 880 0 0 {name=l80 lab=vss}
C {asap7_pfet.sym} 0 1100 0 0 {name=N23 model=pmos_rvt nfin=2}
T {two in series, doubled} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l82 lab=c1}
C {lab_pin.sym} 20 1130 0 0 {name=l83 lab=u1}
C {lab_pin.sym} 20 1100 0 0 {name=l84 lab=vdd}
C {asap7_pfet.sym} 300 1100 0 0 {name=N24 model=pmos_rvt nfin=2}
T {two in series, doubled} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1070 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 280 1100 0 0 {name=l86 lab=q0}
C {lab_pin.sym} 320 1130 0 0 {name=l87 lab=u1}
C {lab_pin.sym} 320 1100 0 0 {name=l88 lab=vdd}
C {asap7_pfet.sym} 600 1100 0 0 {name=N25 model=pmos_rvt nfin=2}
T {two in series, doubled} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1070 0 0 {name=l89 lab=u1}
C {lab_pin.sym} 580 1100 0 0 {name=l90 lab=q1}
C {lab_pin.sym} 620 1130 0 0 {name=l91 lab=xn}
C {lab_pin.sym} 620 1100 0 0 {name=l92 lab=vdd}
C {asap7_pfet.sym} 900 1100 0 0 {name=N26 model=pmos_rvt nfin=2}
T {two in series, doubled} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1070 0 0 {name=l93 lab=u1}
C {lab_pin.sym} 880 1100 0 0 {name=l94 lab=c0}
C {lab_pin.sym} 920 1130 0 0 {name=l95 lab=xn}
C {lab_pin.sym} 920 1100 0 0 {name=l96 lab=vdd}
C {asap7_nfet.sym} 0 1320 0 0 {name=N27 model=nmos_rvt nfin=1}
T {unit stack, not critical} 40 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 0 {name=l97 lab=xn}
C {lab_pin.sym} -20 1320 0 0 {name=l98 lab=c1}
C {lab_pin.sym} 20 1350 0 0 {name=l99 lab=v2}
C {lab_pin.sym} 20 1320 0 0 {name=l100 lab=vss}
C {asap7_nfet.sym} 300 1320 0 0 {name=N28 model=nmos_rvt nfin=1}
T {unit stack, not critical} 340 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1290 0 0 {name=l101 lab=v2}
C {lab_pin.sym} 280 1320 0 0 {name=l102 lab=q0}
C {lab_pin.sym} 320 1350 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 1320 0 0 {name=l104 lab=vss}
C {asap7_nfet.sym} 600 1320 0 0 {name=N29 model=nmos_rvt nfin=1}
T {unit stack, not critical} 640 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1290 0 0 {name=l105 lab=xn}
C {lab_pin.sym} 580 1320 0 0 {name=l106 lab=q1}
C {lab_pin.sym} 620 1350 0 0 {name=l107 lab=v3}
C {lab_pin.sym} 620 1320 0 0 {name=l108 lab=vss}
C {asap7_nfet.sym} 900 1320 0 0 {name=N30 model=nmos_rvt nfin=1}
T {unit stack, not critical} 940 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1290 0 0 {name=l109 lab=v3}
C {lab_pin.sym} 880 1320 0 0 {name=l110 lab=c0}
C {lab_pin.sym} 920 1350 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 920 1320 0 0 {name=l112 lab=vss}
C {asap7_pfet.sym} 0 1540 0 0 {name=N31 model=pmos_rvt nfin=2}
T {two in series, doubled} 40 1580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1510 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} -20 1540 0 0 {name=l114 lab=t}
C {lab_pin.sym} 20 1570 0 0 {name=l115 lab=u2}
C {lab_pin.sym} 20 1540 0 0 {name=l116 lab=vdd}
C {asap7_pfet.sym} 300 1540 0 0 {name=N32 model=pmos_rvt nfin=2}
T {two in series, doubled} 340 1580 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1510 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 280 1540 0 0 {name=l118 lab=n2}
C {lab_pin.sym} 320 1570 0 0 {name=l119 lab=u2}
C {lab_pin.sym} 320 1540 0 0 {name=l120 lab=vdd}
C {asap7_pfet.sym} 600 1540 0 0 {name=N33 model=pmos_rvt nfin=2}
T {two in series, doubled} 640 1580 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1510 0 0 {name=l121 lab=u2}
C {lab_pin.sym} 580 1540 0 0 {name=l122 lab=tb}
C {lab_pin.sym} 620 1570 0 0 {name=l123 lab=d1}
C {lab_pin.sym} 620 1540 0 0 {name=l124 lab=vdd}
C {asap7_pfet.sym} 900 1540 0 0 {name=N34 model=pmos_rvt nfin=2}
T {two in series, doubled} 940 1580 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1510 0 0 {name=l125 lab=u2}
C {lab_pin.sym} 880 1540 0 0 {name=l126 lab=xn}
C {lab_pin.sym} 920 1570 0 0 {name=l127 lab=d1}
C {lab_pin.sym} 920 1540 0 0 {name=l128 lab=vdd}
C {asap7_nfet.sym} 0 1760 0 0 {name=N35 model=nmos_rvt nfin=1}
T {unit stack, not critical} 40 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1730 0 0 {name=l129 lab=d1}
C {lab_pin.sym} -20 1760 0 0 {name=l130 lab=t}
C {lab_pin.sym} 20 1790 0 0 {name=l131 lab=v4}
C {lab_pin.sym} 20 1760 0 0 {name=l132 lab=vss}
C {asap7_nfet.sym} 300 1760 0 0 {name=N36 model=nmos_rvt nfin=1}
T {unit stack, not critical} 340 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1730 0 0 {name=l133 lab=v4}
C {lab_pin.sym} 280 1760 0 0 {name=l134 lab=n2}
C {lab_pin.sym} 320 1790 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 320 1760 0 0 {name=l136 lab=vss}
C {asap7_nfet.sym} 600 1760 0 0 {name=N37 model=nmos_rvt nfin=1}
T {unit stack, not critical} 640 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1730 0 0 {name=l137 lab=d1}
C {lab_pin.sym} 580 1760 0 0 {name=l138 lab=tb}
C {lab_pin.sym} 620 1790 0 0 {name=l139 lab=v5}
C {lab_pin.sym} 620 1760 0 0 {name=l140 lab=vss}
C {asap7_nfet.sym} 900 1760 0 0 {name=N38 model=nmos_rvt nfin=1}
T {unit stack, not critical} 940 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1730 0 0 {name=l141 lab=v5}
C {lab_pin.sym} 880 1760 0 0 {name=l142 lab=xn}
C {lab_pin.sym} 920 1790 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 920 1760 0 0 {name=l144 lab=vss}
C {asap7_pfet.sym} 0 1980 0 0 {name=N39 model=pmos_rvt nfin=2}
T {two in series, doubled} 40 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1950 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1980 0 0 {name=l146 lab=t}
C {lab_pin.sym} 20 2010 0 0 {name=l147 lab=u3}
C {lab_pin.sym} 20 1980 0 0 {name=l148 lab=vdd}
C {asap7_pfet.sym} 300 1980 0 0 {name=N40 model=pmos_rvt nfin=2}
T {two in series, doubled} 340 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1950 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 280 1980 0 0 {name=l150 lab=n3}
C {lab_pin.sym} 320 2010 0 0 {name=l151 lab=u3}
C {lab_pin.sym} 320 1980 0 0 {name=l152 lab=vdd}
C {asap7_pfet.sym} 600 1980 0 0 {name=N41 model=pmos_rvt nfin=2}
T {two in series, doubled} 640 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1950 0 0 {name=l153 lab=u3}
C {lab_pin.sym} 580 1980 0 0 {name=l154 lab=tb}
C {lab_pin.sym} 620 2010 0 0 {name=l155 lab=d2}
C {lab_pin.sym} 620 1980 0 0 {name=l156 lab=vdd}
C {asap7_pfet.sym} 900 1980 0 0 {name=N42 model=pmos_rvt nfin=2}
T {two in series, doubled} 940 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1950 0 0 {name=l157 lab=u3}
C {lab_pin.sym} 880 1980 0 0 {name=l158 lab=c2}
C {lab_pin.sym} 920 2010 0 0 {name=l159 lab=d2}
C {lab_pin.sym} 920 1980 0 0 {name=l160 lab=vdd}
C {asap7_pfet.sym} 0 2200 0 0 {name=N43 model=pmos_rvt nfin=3}
T {three in series, tripled} 40 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2170 0 0 {name=l161 lab=u3}
C {lab_pin.sym} -20 2200 0 0 {name=l162 lab=c1}
C {lab_pin.sym} 20 2230 0 0 {name=l163 lab=u4}
C {lab_pin.sym} 20 2200 0 0 {name=l164 lab=vdd}
C {asap7_pfet.sym} 300 2200 0 0 {name=N44 model=pmos_rvt nfin=3}
T {three in series, tripled} 340 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2170 0 0 {name=l165 lab=u4}
C {lab_pin.sym} 280 2200 0 0 {name=l166 lab=c0}
C {lab_pin.sym} 320 2230 0 0 {name=l167 lab=d2}
C {lab_pin.sym} 320 2200 0 0 {name=l168 lab=vdd}
C {asap7_nfet.sym} 600 2200 0 0 {name=N45 model=nmos_rvt nfin=1}
T {unit stack, not critical} 640 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2170 0 0 {name=l169 lab=d2}
C {lab_pin.sym} 580 2200 0 0 {name=l170 lab=t}
C {lab_pin.sym} 620 2230 0 0 {name=l171 lab=v6}
C {lab_pin.sym} 620 2200 0 0 {name=l172 lab=vss}
C {asap7_nfet.sym} 900 2200 0 0 {name=N46 model=nmos_rvt nfin=1}
T {unit stack, not critical} 940 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2170 0 0 {name=l173 lab=v6}
C {lab_pin.sym} 880 2200 0 0 {name=l174 lab=n3}
C {lab_pin.sym} 920 2230 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 920 2200 0 0 {name=l176 lab=vss}
C {asap7_nfet.sym} 0 2420 0 0 {name=N47 model=nmos_rvt nfin=2}
T {three in series, doubled} 40 2460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2390 0 0 {name=l177 lab=d2}
C {lab_pin.sym} -20 2420 0 0 {name=l178 lab=tb}
C {lab_pin.sym} 20 2450 0 0 {name=l179 lab=v7}
C {lab_pin.sym} 20 2420 0 0 {name=l180 lab=vss}
C {asap7_nfet.sym} 300 2420 0 0 {name=N48 model=nmos_rvt nfin=2}
T {three in series, doubled} 340 2460 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2390 0 0 {name=l181 lab=v7}
C {lab_pin.sym} 280 2420 0 0 {name=l182 lab=c2}
C {lab_pin.sym} 320 2450 0 0 {name=l183 lab=v8}
C {lab_pin.sym} 320 2420 0 0 {name=l184 lab=vss}
C {asap7_nfet.sym} 600 2420 0 0 {name=N49 model=nmos_rvt nfin=2}
T {three in series, doubled} 640 2460 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2390 0 0 {name=l185 lab=v8}
C {lab_pin.sym} 580 2420 0 0 {name=l186 lab=c1}
C {lab_pin.sym} 620 2450 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 620 2420 0 0 {name=l188 lab=vss}
C {asap7_nfet.sym} 900 2420 0 0 {name=N50 model=nmos_rvt nfin=2}
T {three in series, doubled} 940 2460 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2390 0 0 {name=l189 lab=v8}
C {lab_pin.sym} 880 2420 0 0 {name=l190 lab=c0}
C {lab_pin.sym} 920 2450 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 920 2420 0 0 {name=l192 lab=vss}
C {asap7_pfet.sym} 0 2640 0 0 {name=N51 model=pmos_rvt nfin=1}
T {unit pull-up} 40 2680 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2610 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -20 2640 0 0 {name=l194 lab=t}
C {lab_pin.sym} 20 2670 0 0 {name=l195 lab=dl}
C {lab_pin.sym} 20 2640 0 0 {name=l196 lab=vdd}
C {asap7_pfet.sym} 300 2640 0 0 {name=N52 model=pmos_rvt nfin=1}
T {unit pull-up} 340 2680 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2610 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 280 2640 0 0 {name=l198 lab=n0}
C {lab_pin.sym} 320 2670 0 0 {name=l199 lab=dl}
C {lab_pin.sym} 320 2640 0 0 {name=l200 lab=vdd}
C {asap7_nfet.sym} 600 2640 0 0 {name=N53 model=nmos_rvt nfin=1}
T {unit stack, not critical} 640 2680 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2610 0 0 {name=l201 lab=dl}
C {lab_pin.sym} 580 2640 0 0 {name=l202 lab=t}
C {lab_pin.sym} 620 2670 0 0 {name=l203 lab=v9}
C {lab_pin.sym} 620 2640 0 0 {name=l204 lab=vss}
C {asap7_nfet.sym} 900 2640 0 0 {name=N54 model=nmos_rvt nfin=1}
T {unit stack, not critical} 940 2680 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2610 0 0 {name=l205 lab=v9}
C {lab_pin.sym} 880 2640 0 0 {name=l206 lab=n0}
C {lab_pin.sym} 920 2670 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 920 2640 0 0 {name=l208 lab=vss}
C {asap7_pfet.sym} 0 2860 0 0 {name=N55 model=pmos_rvt nfin=1}
T {unit pull-up} 40 2900 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2830 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} -20 2860 0 0 {name=l210 lab=q2}
C {lab_pin.sym} 20 2890 0 0 {name=l211 lab=dz}
C {lab_pin.sym} 20 2860 0 0 {name=l212 lab=vdd}
C {asap7_pfet.sym} 300 2860 0 0 {name=N56 model=pmos_rvt nfin=1}
T {unit pull-up} 340 2900 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2830 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 280 2860 0 0 {name=l214 lab=c1}
C {lab_pin.sym} 320 2890 0 0 {name=l215 lab=dz}
C {lab_pin.sym} 320 2860 0 0 {name=l216 lab=vdd}
C {asap7_pfet.sym} 600 2860 0 0 {name=N57 model=pmos_rvt nfin=1}
T {unit pull-up} 640 2900 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2830 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 580 2860 0 0 {name=l218 lab=q0}
C {lab_pin.sym} 620 2890 0 0 {name=l219 lab=dz}
C {lab_pin.sym} 620 2860 0 0 {name=l220 lab=vdd}
C {asap7_nfet.sym} 900 2860 0 0 {name=N58 model=nmos_rvt nfin=2}
T {three in series, doubled} 940 2900 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2830 0 0 {name=l221 lab=dz}
C {lab_pin.sym} 880 2860 0 0 {name=l222 lab=q2}
C {lab_pin.sym} 920 2890 0 0 {name=l223 lab=v10}
C {lab_pin.sym} 920 2860 0 0 {name=l224 lab=vss}
C {asap7_nfet.sym} 0 3080 0 0 {name=N59 model=nmos_rvt nfin=2}
T {three in series, doubled} 40 3120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3050 0 0 {name=l225 lab=v10}
C {lab_pin.sym} -20 3080 0 0 {name=l226 lab=c1}
C {lab_pin.sym} 20 3110 0 0 {name=l227 lab=v11}
C {lab_pin.sym} 20 3080 0 0 {name=l228 lab=vss}
C {asap7_nfet.sym} 300 3080 0 0 {name=N60 model=nmos_rvt nfin=2}
T {three in series, doubled} 340 3120 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3050 0 0 {name=l229 lab=v11}
C {lab_pin.sym} 280 3080 0 0 {name=l230 lab=q0}
C {lab_pin.sym} 320 3110 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 320 3080 0 0 {name=l232 lab=vss}
C {asap7_pfet.sym} 600 3080 0 0 {name=N61 model=pmos_rvt nfin=2}
T {release edge into the output flop} 640 3120 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3050 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 580 3080 0 0 {name=l234 lab=zq}
C {lab_pin.sym} 620 3110 0 0 {name=l235 lab=dout}
C {lab_pin.sym} 620 3080 0 0 {name=l236 lab=vdd}
C {asap7_pfet.sym} 900 3080 0 0 {name=N62 model=pmos_rvt nfin=2}
T {release edge into the output flop} 940 3120 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3050 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 880 3080 0 0 {name=l238 lab=b}
C {lab_pin.sym} 920 3110 0 0 {name=l239 lab=dout}
C {lab_pin.sym} 920 3080 0 0 {name=l240 lab=vdd}
C {asap7_nfet.sym} 0 3300 0 0 {name=N63 model=nmos_rvt nfin=2}
T {two in series, doubled, b nearest the output} 40 3340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3270 0 0 {name=l241 lab=dout}
C {lab_pin.sym} -20 3300 0 0 {name=l242 lab=b}
C {lab_pin.sym} 20 3330 0 0 {name=l243 lab=v12}
C {lab_pin.sym} 20 3300 0 0 {name=l244 lab=vss}
C {asap7_nfet.sym} 300 3300 0 0 {name=N64 model=nmos_rvt nfin=2}
T {two in series, doubled} 340 3340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3270 0 0 {name=l245 lab=v12}
C {lab_pin.sym} 280 3300 0 0 {name=l246 lab=zq}
C {lab_pin.sym} 320 3330 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 320 3300 0 0 {name=l248 lab=vss}
C {code_shown.sym} -400 3620 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_b b vss \{0.15f*cscale*wscale\}
Cw_c0 c0 vss \{0.15f*cscale*wscale\}
Cw_c1 c1 vss \{0.15f*cscale*wscale\}
Cw_c2 c2 vss \{0.15f*cscale*wscale\}
Cw_d0 d0 vss \{0.15f*cscale*wscale\}
Cw_d1 d1 vss \{0.15f*cscale*wscale\}
Cw_d2 d2 vss \{0.15f*cscale*wscale\}
Cw_dl dl vss \{0.15f*cscale*wscale\}
Cw_dout dout vss \{0.15f*cscale*wscale\}
Cw_dz dz vss \{0.15f*cscale*wscale\}
Cw_n0 n0 vss \{0.15f*cscale*wscale\}
Cw_n1 n1 vss \{0.15f*cscale*wscale\}
Cw_n2 n2 vss \{0.15f*cscale*wscale\}
Cw_n3 n3 vss \{0.15f*cscale*wscale\}
Cw_q0 q0 vss \{0.15f*cscale*wscale\}
Cw_q1 q1 vss \{0.15f*cscale*wscale\}
Cw_q2 q2 vss \{0.15f*cscale*wscale\}
Cw_t t vss \{0.15f*cscale*wscale\}
Cw_tb tb vss \{0.15f*cscale*wscale\}
Cw_u0 u0 vss \{0.15f*cscale*wscale\}
Cw_u1 u1 vss \{0.15f*cscale*wscale\}
Cw_u2 u2 vss \{0.15f*cscale*wscale\}
Cw_u3 u3 vss \{0.15f*cscale*wscale\}
Cw_u4 u4 vss \{0.15f*cscale*wscale\}
Cw_v0 v0 vss \{0.15f*cscale*wscale\}
Cw_v1 v1 vss \{0.15f*cscale*wscale\}
Cw_v10 v10 vss \{0.15f*cscale*wscale\}
Cw_v11 v11 vss \{0.15f*cscale*wscale\}
Cw_v12 v12 vss \{0.15f*cscale*wscale\}
Cw_v2 v2 vss \{0.15f*cscale*wscale\}
Cw_v3 v3 vss \{0.15f*cscale*wscale\}
Cw_v4 v4 vss \{0.15f*cscale*wscale\}
Cw_v5 v5 vss \{0.15f*cscale*wscale\}
Cw_v6 v6 vss \{0.15f*cscale*wscale\}
Cw_v7 v7 vss \{0.15f*cscale*wscale\}
Cw_v8 v8 vss \{0.15f*cscale*wscale\}
Cw_v9 v9 vss \{0.15f*cscale*wscale\}
Cw_w1 w1 vss \{0.15f*cscale*wscale\}
Cw_xn xn vss \{0.15f*cscale*wscale\}
Cw_zq zq vss \{0.15f*cscale*wscale\}
Cd_c0 c0 vss \{0.04f*cscale\}
Cd_c1 c1 vss \{0.04f*cscale\}
Cd_c2 c2 vss \{0.04f*cscale\}
Cd_d0 d0 vss \{0.12f*cscale\}
Cd_d1 d1 vss \{0.12f*cscale\}
Cd_d2 d2 vss \{0.2f*cscale\}
Cd_dl dl vss \{0.06f*cscale\}
Cd_dout dout vss \{0.12f*cscale\}
Cd_dz dz vss \{0.1f*cscale\}
Cd_t t vss \{0.08f*cscale\}
Cd_tb tb vss \{0.08f*cscale\}
Cd_u0 u0 vss \{0.16f*cscale\}
Cd_u1 u1 vss \{0.16f*cscale\}
Cd_u2 u2 vss \{0.16f*cscale\}
Cd_u3 u3 vss \{0.22f*cscale\}
Cd_u4 u4 vss \{0.12f*cscale\}
Cd_v0 v0 vss \{0.04f*cscale\}
Cd_v1 v1 vss \{0.04f*cscale\}
Cd_v10 v10 vss \{0.08f*cscale\}
Cd_v11 v11 vss \{0.08f*cscale\}
Cd_v12 v12 vss \{0.08f*cscale\}
Cd_v2 v2 vss \{0.04f*cscale\}
Cd_v3 v3 vss \{0.04f*cscale\}
Cd_v4 v4 vss \{0.04f*cscale\}
Cd_v5 v5 vss \{0.04f*cscale\}
Cd_v6 v6 vss \{0.04f*cscale\}
Cd_v7 v7 vss \{0.08f*cscale\}
Cd_v8 v8 vss \{0.12f*cscale\}
Cd_v9 v9 vss \{0.04f*cscale\}
Cd_w1 w1 vss \{0.08f*cscale\}
Cd_xn xn vss \{0.12f*cscale\}"}
