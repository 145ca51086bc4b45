v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=d}
C {opin.sym} -250 80 0 0 {name=p3 lab=q}
C {opin.sym} -250 120 0 0 {name=p4 lab=qb}
C {opin.sym} -250 160 0 0 {name=p5 lab=done}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt nfin=2}
T {unit} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=db}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 300 0 0 0 {name=N1n model=nmos_rvt nfin=2}
T {complement input, unit} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=db}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=vss}
C {asap7_nfet.sym} 600 0 0 0 {name=N3 model=nmos_rvt nfin=4}
T {tail, twice the input pair} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 2 0 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 620 30 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=vss}
C {asap7_nfet.sym} 900 0 0 0 {name=N4 model=nmos_rvt nfin=2}
T {input pair} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 2 0 {name=l13 lab=x1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=d}
C {lab_pin.sym} 920 30 2 0 {name=l15 lab=tail}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=vss}
C {asap7_nfet.sym} 0 200 0 0 {name=N5 model=nmos_rvt nfin=2}
T {input pair} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 2 0 {name=l17 lab=x2}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=db}
C {lab_pin.sym} 20 230 2 0 {name=l19 lab=tail}
C {lab_pin.sym} 20 200 2 0 {name=l20 lab=vss}
C {asap7_nfet.sym} 300 200 0 0 {name=N6 model=nmos_rvt nfin=1}
T {static path after evaluation} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 2 0 {name=l21 lab=x1}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 320 230 2 0 {name=l23 lab=x2}
C {lab_pin.sym} 320 200 2 0 {name=l24 lab=vss}
C {asap7_nfet.sym} 600 200 0 0 {name=N7 model=nmos_rvt nfin=2}
T {latch nmos} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 2 0 {name=l25 lab=sb}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=rb}
C {lab_pin.sym} 620 230 2 0 {name=l27 lab=x1}
C {lab_pin.sym} 620 200 2 0 {name=l28 lab=vss}
C {asap7_nfet.sym} 900 200 0 0 {name=N8 model=nmos_rvt nfin=2}
T {latch nmos} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 2 0 {name=l29 lab=rb}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=sb}
C {lab_pin.sym} 920 230 2 0 {name=l31 lab=x2}
C {lab_pin.sym} 920 200 2 0 {name=l32 lab=vss}
C {asap7_pfet.sym} 0 400 0 0 {name=N9 model=pmos_rvt nfin=2}
T {latch pmos} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 2 0 {name=l33 lab=sb}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=rb}
C {lab_pin.sym} 20 430 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 2 0 {name=l36 lab=vdd}
C {asap7_pfet.sym} 300 400 0 0 {name=N10 model=pmos_rvt nfin=2}
T {latch pmos} 340 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 370 2 0 {name=l37 lab=rb}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=sb}
C {lab_pin.sym} 320 430 2 0 {name=l39 lab=vdd}
C {lab_pin.sym} 320 400 2 0 {name=l40 lab=vdd}
C {asap7_pfet.sym} 600 400 0 0 {name=N11 model=pmos_rvt nfin=1}
T {precharge, min fin} 640 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 2 0 {name=l41 lab=sb}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 620 430 2 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 400 2 0 {name=l44 lab=vdd}
C {asap7_pfet.sym} 900 400 0 0 {name=N12 model=pmos_rvt nfin=1}
T {precharge, min fin} 940 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 370 2 0 {name=l45 lab=rb}
C {lab_pin.sym} 880 400 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 920 430 2 0 {name=l47 lab=vdd}
C {lab_pin.sym} 920 400 2 0 {name=l48 lab=vdd}
C {asap7_pfet.sym} 0 600 0 0 {name=N13 model=pmos_rvt nfin=1}
T {precharge, min fin} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 2 0 {name=l49 lab=x1}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 630 2 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 2 0 {name=l52 lab=vdd}
C {asap7_pfet.sym} 300 600 0 0 {name=N14 model=pmos_rvt nfin=1}
T {precharge, min fin} 340 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 2 0 {name=l53 lab=x2}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 320 630 2 0 {name=l55 lab=vdd}
C {lab_pin.sym} 320 600 2 0 {name=l56 lab=vdd}
C {asap7_pfet.sym} 600 600 0 0 {name=N15 model=pmos_rvt nfin=2}
T {set-reset nand} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 2 0 {name=l57 lab=lq}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=sb}
C {lab_pin.sym} 620 630 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 620 600 2 0 {name=l60 lab=vdd}
C {asap7_pfet.sym} 900 600 0 0 {name=N16 model=pmos_rvt nfin=2}
T {set-reset nand} 940 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 2 0 {name=l61 lab=lq}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=lqb}
C {lab_pin.sym} 920 630 2 0 {name=l63 lab=vdd}
C {lab_pin.sym} 920 600 2 0 {name=l64 lab=vdd}
C {asap7_nfet.sym} 0 800 0 0 {name=N17 model=nmos_rvt nfin=2}
T {set-reset nand} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 2 0 {name=l65 lab=lq}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=sb}
C {lab_pin.sym} 20 830 2 0 {name=l67 lab=u1}
C {lab_pin.sym} 20 800 2 0 {name=l68 lab=vss}
C {asap7_nfet.sym} 300 800 0 0 {name=N18 model=nmos_rvt nfin=2}
T {set-reset nand} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 770 2 0 {name=l69 lab=u1}
C {lab_pin.sym} 280 800 0 0 {name=l70 lab=lqb}
C {lab_pin.sym} 320 830 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 800 2 0 {name=l72 lab=vss}
C {asap7_pfet.sym} 600 800 0 0 {name=N19 model=pmos_rvt nfin=2}
T {set-reset nand} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 770 2 0 {name=l73 lab=lqb}
C {lab_pin.sym} 580 800 0 0 {name=l74 lab=rb}
C {lab_pin.sym} 620 830 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 800 2 0 {name=l76 lab=vdd}
C {asap7_pfet.sym} 900 800 0 0 {name=N20 model=pmos_rvt nfin=2}
T {set-reset nand} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 770 2 0 {name=l77 lab=lqb}
C {lab_pin.sym} 880 800 0 0 {name=l78 lab=lq}
C {lab_pin.sym} 920 830 2 0 {name=l79 lab=vdd}
C {lab_pin.sym} 920 800 2 0 {name=l80 lab=vdd}
C {asap7_nfet.sym} 0 1000 0 0 {name=N21 model=nmos_rvt nfin=2}
T {set-reset nand} 40 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 2 0 {name=l81 lab=lqb}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=rb}
C {lab_pin.sym} 20 1030 2 0 {name=l83 lab=u2}
C {lab_pin.sym} 20 1000 2 0 {name=l84 lab=vss}
C {asap7_nfet.sym} 300 1000 0 0 {name=N22 model=nmos_rvt nfin=2}
T {set-reset nand} 340 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 970 2 0 {name=l85 lab=u2}
C {lab_pin.sym} 280 1000 0 0 {name=l86 lab=lq}
C {lab_pin.sym} 320 1030 2 0 {name=l87 lab=vss}
C {lab_pin.sym} 320 1000 2 0 {name=l88 lab=vss}
C {asap7_pfet.sym} 600 1000 0 0 {name=N23p model=pmos_rvt nfin=2}
T {unit} 640 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 970 2 0 {name=l89 lab=q}
C {lab_pin.sym} 580 1000 0 0 {name=l90 lab=lqb}
C {lab_pin.sym} 620 1030 2 0 {name=l91 lab=vdd}
C {lab_pin.sym} 620 1000 2 0 {name=l92 lab=vdd}
C {asap7_nfet.sym} 900 1000 0 0 {name=N23n model=nmos_rvt nfin=2}
T {output, unit} 940 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 970 2 0 {name=l93 lab=q}
C {lab_pin.sym} 880 1000 0 0 {name=l94 lab=lqb}
C {lab_pin.sym} 920 1030 2 0 {name=l95 lab=vss}
C {lab_pin.sym} 920 1000 2 0 {name=l96 lab=vss}
C {asap7_pfet.sym} 0 1200 0 0 {name=N25p model=pmos_rvt nfin=2}
T {unit} 40 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 2 0 {name=l97 lab=qb}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=lq}
C {lab_pin.sym} 20 1230 2 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1200 2 0 {name=l100 lab=vdd}
C {asap7_nfet.sym} 300 1200 0 0 {name=N25n model=nmos_rvt nfin=2}
T {output, unit} 340 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 2 0 {name=l101 lab=qb}
C {lab_pin.sym} 280 1200 0 0 {name=l102 lab=lq}
C {lab_pin.sym} 320 1230 2 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 1200 2 0 {name=l104 lab=vss}
C {asap7_pfet.sym} 600 1200 0 0 {name=N27 model=pmos_rvt nfin=1}
T {completion, min fin} 640 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1170 2 0 {name=l105 lab=done}
C {lab_pin.sym} 580 1200 0 0 {name=l106 lab=sb}
C {lab_pin.sym} 620 1230 2 0 {name=l107 lab=vdd}
C {lab_pin.sym} 620 1200 2 0 {name=l108 lab=vdd}
C {asap7_pfet.sym} 900 1200 0 0 {name=N28 model=pmos_rvt nfin=1}
T {completion, min fin} 940 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1170 2 0 {name=l109 lab=done}
C {lab_pin.sym} 880 1200 0 0 {name=l110 lab=rb}
C {lab_pin.sym} 920 1230 2 0 {name=l111 lab=vdd}
C {lab_pin.sym} 920 1200 2 0 {name=l112 lab=vdd}
C {asap7_nfet.sym} 0 1400 0 0 {name=N29 model=nmos_rvt nfin=2}
T {completion series} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 2 0 {name=l113 lab=done}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=sb}
C {lab_pin.sym} 20 1430 2 0 {name=l115 lab=u3}
C {lab_pin.sym} 20 1400 2 0 {name=l116 lab=vss}
C {asap7_nfet.sym} 300 1400 0 0 {name=N30 model=nmos_rvt nfin=2}
T {completion series} 340 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1370 2 0 {name=l117 lab=u3}
C {lab_pin.sym} 280 1400 0 0 {name=l118 lab=rb}
C {lab_pin.sym} 320 1430 2 0 {name=l119 lab=vss}
C {lab_pin.sym} 320 1400 2 0 {name=l120 lab=vss}
C {code_shown.sym} -400 1700 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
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
