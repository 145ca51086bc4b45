v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_fd_saff: sense-amplifier flop, StrongARM stage and NAND set-reset latch} -300 -260 0 0 0.4 0.4 {}
T {db = not d} -20 -110 0 0 0.25 0.25 {}
T {StrongARM stage} 360 -110 0 0 0.25 0.25 {}
T {lq = nand(sb, lqb)} 2640 -110 0 0 0.25 0.25 {}
T {lqb = nand(rb, lq)} 3400 -110 0 0 0.25 0.25 {}
T {q = not lqb} 4160 -110 0 0 0.25 0.25 {}
T {qb = not lq} 4540 -110 0 0 0.25 0.25 {}
T {done = nand(sb, rb)} -20 910 0 0 0.25 0.25 {}
C {ipin.sym} -300 250 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 290 0 0 {name=p2 lab=d}
C {opin.sym} 4860 230 0 0 {name=p3 lab=q}
C {opin.sym} 4860 270 0 0 {name=p4 lab=qb}
C {opin.sym} 4860 310 0 0 {name=p5 lab=done}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 1720 0 0 {name=p7 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt nfin=2}
T {unit} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=db}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 0 540 0 0 {name=N1n model=nmos_rvt nfin=2}
T {complement input, unit} -20 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 510 2 0 {name=l5 lab=db}
C {lab_pin.sym} -20 540 0 0 {name=l6 lab=d}
C {lab_pin.sym} 20 570 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 540 2 0 {name=l8 lab=vss}
C {asap7_nfet.sym} 380 540 0 0 {name=N3 model=nmos_rvt nfin=4}
T {tail, twice the input pair} 360 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 510 2 0 {name=l9 lab=tail}
C {lab_pin.sym} 360 540 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 400 570 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 400 540 2 0 {name=l12 lab=vss}
C {asap7_nfet.sym} 380 360 0 0 {name=N4 model=nmos_rvt nfin=2}
T {input pair} 360 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 330 2 0 {name=l13 lab=x1}
C {lab_pin.sym} 360 360 0 0 {name=l14 lab=d}
C {lab_pin.sym} 400 390 2 0 {name=l15 lab=tail}
C {lab_pin.sym} 400 360 2 0 {name=l16 lab=vss}
C {asap7_nfet.sym} 760 360 0 0 {name=N5 model=nmos_rvt nfin=2}
T {input pair} 740 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 330 2 0 {name=l17 lab=x2}
C {lab_pin.sym} 740 360 0 0 {name=l18 lab=db}
C {lab_pin.sym} 780 390 2 0 {name=l19 lab=tail}
C {lab_pin.sym} 780 360 2 0 {name=l20 lab=vss}
C {asap7_nfet.sym} 380 180 0 0 {name=N6 model=nmos_rvt nfin=1}
T {static path after evaluation} 360 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 150 2 0 {name=l21 lab=x1}
C {lab_pin.sym} 360 180 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 400 210 2 0 {name=l23 lab=x2}
C {lab_pin.sym} 400 180 2 0 {name=l24 lab=vss}
C {asap7_nfet.sym} 760 180 0 0 {name=N7 model=nmos_rvt nfin=2}
T {latch nmos} 740 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 150 2 0 {name=l25 lab=sb}
C {lab_pin.sym} 740 180 0 0 {name=l26 lab=rb}
C {lab_pin.sym} 780 210 2 0 {name=l27 lab=x1}
C {lab_pin.sym} 780 180 2 0 {name=l28 lab=vss}
C {asap7_nfet.sym} 1140 180 0 0 {name=N8 model=nmos_rvt nfin=2}
T {latch nmos} 1120 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 150 2 0 {name=l29 lab=rb}
C {lab_pin.sym} 1120 180 0 0 {name=l30 lab=sb}
C {lab_pin.sym} 1160 210 2 0 {name=l31 lab=x2}
C {lab_pin.sym} 1160 180 2 0 {name=l32 lab=vss}
C {asap7_pfet.sym} 380 0 0 0 {name=N9 model=pmos_rvt nfin=2}
T {latch pmos} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 2 0 {name=l33 lab=sb}
C {lab_pin.sym} 360 0 0 0 {name=l34 lab=rb}
C {lab_pin.sym} 400 30 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 400 0 2 0 {name=l36 lab=vdd}
C {asap7_pfet.sym} 760 0 0 0 {name=N10 model=pmos_rvt nfin=2}
T {latch pmos} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 2 0 {name=l37 lab=rb}
C {lab_pin.sym} 740 0 0 0 {name=l38 lab=sb}
C {lab_pin.sym} 780 30 2 0 {name=l39 lab=vdd}
C {lab_pin.sym} 780 0 2 0 {name=l40 lab=vdd}
C {asap7_pfet.sym} 1140 0 0 0 {name=N11 model=pmos_rvt nfin=1}
T {precharge, min fin} 1120 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 2 0 {name=l41 lab=sb}
C {lab_pin.sym} 1120 0 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1160 30 2 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1160 0 2 0 {name=l44 lab=vdd}
C {asap7_pfet.sym} 1520 0 0 0 {name=N12 model=pmos_rvt nfin=1}
T {precharge, min fin} 1500 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 -30 2 0 {name=l45 lab=rb}
C {lab_pin.sym} 1500 0 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1540 30 2 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1540 0 2 0 {name=l48 lab=vdd}
C {asap7_pfet.sym} 1900 0 0 0 {name=N13 model=pmos_rvt nfin=1}
T {precharge, min fin} 1880 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -30 2 0 {name=l49 lab=x1}
C {lab_pin.sym} 1880 0 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 1920 30 2 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1920 0 2 0 {name=l52 lab=vdd}
C {asap7_pfet.sym} 2280 0 0 0 {name=N14 model=pmos_rvt nfin=1}
T {precharge, min fin} 2260 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 -30 2 0 {name=l53 lab=x2}
C {lab_pin.sym} 2260 0 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 2300 30 2 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2300 0 2 0 {name=l56 lab=vdd}
C {asap7_pfet.sym} 2660 0 0 0 {name=N15 model=pmos_rvt nfin=2}
T {set-reset nand} 2640 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 -30 2 0 {name=l57 lab=lq}
C {lab_pin.sym} 2640 0 0 0 {name=l58 lab=sb}
C {lab_pin.sym} 2680 30 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2680 0 2 0 {name=l60 lab=vdd}
C {asap7_pfet.sym} 3040 0 0 0 {name=N16 model=pmos_rvt nfin=2}
T {set-reset nand} 3020 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 -30 2 0 {name=l61 lab=lq}
C {lab_pin.sym} 3020 0 0 0 {name=l62 lab=lqb}
C {lab_pin.sym} 3060 30 2 0 {name=l63 lab=vdd}
C {lab_pin.sym} 3060 0 2 0 {name=l64 lab=vdd}
C {asap7_nfet.sym} 2660 360 0 0 {name=N17 model=nmos_rvt nfin=2}
T {set-reset nand} 2640 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 330 2 0 {name=l65 lab=lq}
C {lab_pin.sym} 2640 360 0 0 {name=l66 lab=sb}
C {lab_pin.sym} 2680 390 2 0 {name=l67 lab=u1}
C {lab_pin.sym} 2680 360 2 0 {name=l68 lab=vss}
C {asap7_nfet.sym} 2660 540 0 0 {name=N18 model=nmos_rvt nfin=2}
T {set-reset nand} 2640 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 510 2 0 {name=l69 lab=u1}
C {lab_pin.sym} 2640 540 0 0 {name=l70 lab=lqb}
C {lab_pin.sym} 2680 570 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 2680 540 2 0 {name=l72 lab=vss}
C {asap7_pfet.sym} 3420 0 0 0 {name=N19 model=pmos_rvt nfin=2}
T {set-reset nand} 3400 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 -30 2 0 {name=l73 lab=lqb}
C {lab_pin.sym} 3400 0 0 0 {name=l74 lab=rb}
C {lab_pin.sym} 3440 30 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 3440 0 2 0 {name=l76 lab=vdd}
C {asap7_pfet.sym} 3800 0 0 0 {name=N20 model=pmos_rvt nfin=2}
T {set-reset nand} 3780 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 3820 -30 2 0 {name=l77 lab=lqb}
C {lab_pin.sym} 3780 0 0 0 {name=l78 lab=lq}
C {lab_pin.sym} 3820 30 2 0 {name=l79 lab=vdd}
C {lab_pin.sym} 3820 0 2 0 {name=l80 lab=vdd}
C {asap7_nfet.sym} 3420 360 0 0 {name=N21 model=nmos_rvt nfin=2}
T {set-reset nand} 3400 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 330 2 0 {name=l81 lab=lqb}
C {lab_pin.sym} 3400 360 0 0 {name=l82 lab=rb}
C {lab_pin.sym} 3440 390 2 0 {name=l83 lab=u2}
C {lab_pin.sym} 3440 360 2 0 {name=l84 lab=vss}
C {asap7_nfet.sym} 3420 540 0 0 {name=N22 model=nmos_rvt nfin=2}
T {set-reset nand} 3400 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 510 2 0 {name=l85 lab=u2}
C {lab_pin.sym} 3400 540 0 0 {name=l86 lab=lq}
C {lab_pin.sym} 3440 570 2 0 {name=l87 lab=vss}
C {lab_pin.sym} 3440 540 2 0 {name=l88 lab=vss}
C {asap7_pfet.sym} 4180 0 0 0 {name=N23p model=pmos_rvt nfin=2}
T {unit} 4160 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 -30 2 0 {name=l89 lab=q}
C {lab_pin.sym} 4160 0 0 0 {name=l90 lab=lqb}
C {lab_pin.sym} 4200 30 2 0 {name=l91 lab=vdd}
C {lab_pin.sym} 4200 0 2 0 {name=l92 lab=vdd}
C {asap7_nfet.sym} 4180 540 0 0 {name=N23n model=nmos_rvt nfin=2}
T {output, unit} 4160 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 510 2 0 {name=l93 lab=q}
C {lab_pin.sym} 4160 540 0 0 {name=l94 lab=lqb}
C {lab_pin.sym} 4200 570 2 0 {name=l95 lab=vss}
C {lab_pin.sym} 4200 540 2 0 {name=l96 lab=vss}
C {asap7_pfet.sym} 4560 0 0 0 {name=N25p model=pmos_rvt nfin=2}
T {unit} 4540 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 4580 -30 2 0 {name=l97 lab=qb}
C {lab_pin.sym} 4540 0 0 0 {name=l98 lab=lq}
C {lab_pin.sym} 4580 30 2 0 {name=l99 lab=vdd}
C {lab_pin.sym} 4580 0 2 0 {name=l100 lab=vdd}
C {asap7_nfet.sym} 4560 540 0 0 {name=N25n model=nmos_rvt nfin=2}
T {output, unit} 4540 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 4580 510 2 0 {name=l101 lab=qb}
C {lab_pin.sym} 4540 540 0 0 {name=l102 lab=lq}
C {lab_pin.sym} 4580 570 2 0 {name=l103 lab=vss}
C {lab_pin.sym} 4580 540 2 0 {name=l104 lab=vss}
C {asap7_pfet.sym} 0 1020 0 0 {name=N27 model=pmos_rvt nfin=1}
T {completion, min fin} -20 1082 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 990 2 0 {name=l105 lab=done}
C {lab_pin.sym} -20 1020 0 0 {name=l106 lab=sb}
C {lab_pin.sym} 20 1050 2 0 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1020 2 0 {name=l108 lab=vdd}
C {asap7_pfet.sym} 380 1020 0 0 {name=N28 model=pmos_rvt nfin=1}
T {completion, min fin} 360 1082 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 990 2 0 {name=l109 lab=done}
C {lab_pin.sym} 360 1020 0 0 {name=l110 lab=rb}
C {lab_pin.sym} 400 1050 2 0 {name=l111 lab=vdd}
C {lab_pin.sym} 400 1020 2 0 {name=l112 lab=vdd}
C {asap7_nfet.sym} 0 1380 0 0 {name=N29 model=nmos_rvt nfin=2}
T {completion series} -20 1442 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1350 2 0 {name=l113 lab=done}
C {lab_pin.sym} -20 1380 0 0 {name=l114 lab=sb}
C {lab_pin.sym} 20 1410 2 0 {name=l115 lab=u3}
C {lab_pin.sym} 20 1380 2 0 {name=l116 lab=vss}
C {asap7_nfet.sym} 0 1560 0 0 {name=N30 model=nmos_rvt nfin=2}
T {completion series} -20 1622 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 2 0 {name=l117 lab=u3}
C {lab_pin.sym} -20 1560 0 0 {name=l118 lab=rb}
C {lab_pin.sym} 20 1590 2 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 1560 2 0 {name=l120 lab=vss}
C {code_shown.sym} -300 1820 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_clk clk vss \{0.15f*cscale*wscale\}
Cw_d d vss \{0.15f*cscale*wscale\}
Cw_q q vss \{0.15f*cscale*wscale\}
Cw_qb qb vss \{0.15f*cscale*wscale\}
Cw_done done vss \{0.15f*cscale*wscale\}
Cw_db db vss \{0.15f*cscale*wscale\}
Cw_tail tail vss \{0.15f*cscale*wscale\}
Cw_x1 x1 vss \{0.15f*cscale*wscale\}
Cw_x2 x2 vss \{0.15f*cscale*wscale\}
Cw_sb sb vss \{0.15f*cscale*wscale\}
Cw_rb rb vss \{0.15f*cscale*wscale\}
Cw_lq lq vss \{0.15f*cscale*wscale\}
Cw_lqb lqb vss \{0.15f*cscale*wscale\}
Cw_u1 u1 vss \{0.15f*cscale*wscale\}
Cw_u2 u2 vss \{0.15f*cscale*wscale\}
Cw_u3 u3 vss \{0.15f*cscale*wscale\}
Cd_q q vss \{0.08f*cscale\}
Cd_qb qb vss \{0.08f*cscale\}
Cd_done done vss \{0.08f*cscale\}
Cd_db db vss \{0.08f*cscale\}
Cd_tail tail vss \{0.16f*cscale\}
Cd_x1 x1 vss \{0.12f*cscale\}
Cd_x2 x2 vss \{0.12f*cscale\}
Cd_sb sb vss \{0.10f*cscale\}
Cd_rb rb vss \{0.10f*cscale\}
Cd_lq lq vss \{0.12f*cscale\}
Cd_lqb lqb vss \{0.12f*cscale\}
Cd_u1 u1 vss \{0.08f*cscale\}
Cd_u2 u2 vss \{0.08f*cscale\}
Cd_u3 u3 vss \{0.08f*cscale\}"}
