v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_div_outrep: replica of clk to fb_div, input pair, rising path of the output flop, output pair} -300 -260 0 0 0.4 0.4 {}
T {input pair} -20 -110 0 0 0.25 0.25 {}
T {clock gate load} 740 -110 0 0 0.25 0.25 {}
T {output flop, data low} 1500 -110 0 0 0.25 0.25 {}
T {output pair} 2640 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 270 0 0 {name=p1 lab=in}
C {opin.sym} 3340 270 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 700 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=1}
T {as the divider clock input} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 0 540 0 0 {name=N2 model=nmos_rvt nfin=1}
T {as the divider clock input} -20 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 510 2 0 {name=l5 lab=inb}
C {lab_pin.sym} -20 540 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 570 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 540 2 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 380 0 0 0 {name=N3 model=pmos_rvt nfin=3}
T {as the divider clock input} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 400 30 2 0 {name=l11 lab=ck}
C {lab_pin.sym} 400 0 2 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 380 540 0 0 {name=N4 model=nmos_rvt nfin=3}
T {as the divider clock input} 360 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 510 2 0 {name=l13 lab=ck}
C {lab_pin.sym} 360 540 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 400 570 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 400 540 2 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 760 0 0 0 {name=N5 model=pmos_rvt nfin=9}
T {gate load, the other flops' pmos clock fins} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 2 0 {name=l17 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 780 30 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 780 0 2 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 1140 540 0 0 {name=N6 model=nmos_rvt nfin=12}
T {gate load, the other flops' nmos clock fins} 1120 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 510 2 0 {name=l21 lab=vss}
C {lab_pin.sym} 1120 540 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 1160 570 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 1160 540 2 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 1520 0 0 0 {name=N7 model=pmos_rvt nfin=2}
T {as the output flop, data low} 1500 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 -30 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1540 30 2 0 {name=l27 lab=n1}
C {lab_pin.sym} 1540 0 2 0 {name=l28 lab=vdd}
C {asap7_pfet.sym} 1520 180 0 0 {name=N8 model=pmos_rvt nfin=2}
T {as the output flop} 1500 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 150 2 0 {name=l29 lab=n1}
C {lab_pin.sym} 1500 180 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 1540 210 2 0 {name=l31 lab=x}
C {lab_pin.sym} 1540 180 2 0 {name=l32 lab=vdd}
C {asap7_nfet.sym} 1520 540 0 0 {name=N9 model=nmos_rvt nfin=1}
T {as the output flop, data low} 1500 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 510 2 0 {name=l33 lab=x}
C {lab_pin.sym} 1500 540 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1540 570 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 1540 540 2 0 {name=l36 lab=vss}
C {asap7_pfet.sym} 1900 0 0 0 {name=N10 model=pmos_rvt nfin=1}
T {as the output flop} 1880 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -30 2 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 1920 30 2 0 {name=l39 lab=y}
C {lab_pin.sym} 1920 0 2 0 {name=l40 lab=vdd}
C {asap7_nfet.sym} 1900 360 0 0 {name=N11 model=nmos_rvt nfin=2}
T {as the output flop} 1880 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 330 2 0 {name=l41 lab=y}
C {lab_pin.sym} 1880 360 0 0 {name=l42 lab=x}
C {lab_pin.sym} 1920 390 2 0 {name=l43 lab=n2}
C {lab_pin.sym} 1920 360 2 0 {name=l44 lab=vss}
C {asap7_nfet.sym} 1900 540 0 0 {name=N12 model=nmos_rvt nfin=2}
T {as the output flop} 1880 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 510 2 0 {name=l45 lab=n2}
C {lab_pin.sym} 1880 540 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 1920 570 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 1920 540 2 0 {name=l48 lab=vss}
C {asap7_pfet.sym} 2280 0 0 0 {name=N13 model=pmos_rvt nfin=2}
T {as the output flop} 2260 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 -30 2 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2260 0 0 0 {name=l50 lab=y}
C {lab_pin.sym} 2300 30 2 0 {name=l51 lab=qn}
C {lab_pin.sym} 2300 0 2 0 {name=l52 lab=vdd}
C {asap7_nfet.sym} 2280 360 0 0 {name=N14 model=nmos_rvt nfin=2}
T {held on so qn also falls, rise path unchanged} 2260 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 330 2 0 {name=l53 lab=qn}
C {lab_pin.sym} 2260 360 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 2300 390 2 0 {name=l55 lab=n3}
C {lab_pin.sym} 2300 360 2 0 {name=l56 lab=vss}
C {asap7_nfet.sym} 2280 540 0 0 {name=N15 model=nmos_rvt nfin=2}
T {as the output flop} 2260 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 510 2 0 {name=l57 lab=n3}
C {lab_pin.sym} 2260 540 0 0 {name=l58 lab=y}
C {lab_pin.sym} 2300 570 2 0 {name=l59 lab=vss}
C {lab_pin.sym} 2300 540 2 0 {name=l60 lab=vss}
C {asap7_pfet.sym} 2660 0 0 0 {name=N16 model=pmos_rvt nfin=1}
T {as the output pair} 2640 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 -30 2 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2640 0 0 0 {name=l62 lab=qn}
C {lab_pin.sym} 2680 30 2 0 {name=l63 lab=qb}
C {lab_pin.sym} 2680 0 2 0 {name=l64 lab=vdd}
C {asap7_nfet.sym} 2660 540 0 0 {name=N17 model=nmos_rvt nfin=1}
T {as the output pair} 2640 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 510 2 0 {name=l65 lab=qb}
C {lab_pin.sym} 2640 540 0 0 {name=l66 lab=qn}
C {lab_pin.sym} 2680 570 2 0 {name=l67 lab=vss}
C {lab_pin.sym} 2680 540 2 0 {name=l68 lab=vss}
C {asap7_pfet.sym} 3040 0 0 0 {name=N18 model=pmos_rvt nfin=3}
T {as the output pair} 3020 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 -30 2 0 {name=l69 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 3060 30 2 0 {name=l71 lab=out}
C {lab_pin.sym} 3060 0 2 0 {name=l72 lab=vdd}
C {asap7_nfet.sym} 3040 540 0 0 {name=N19 model=nmos_rvt nfin=3}
T {as the output pair} 3020 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 510 2 0 {name=l73 lab=out}
C {lab_pin.sym} 3020 540 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 3060 570 2 0 {name=l75 lab=vss}
C {lab_pin.sym} 3060 540 2 0 {name=l76 lab=vss}
C {code_shown.sym} -300 800 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_in in vss \{0.15f*cscale*wscale\}
Cw_out out vss \{0.15f*cscale*wscale\}
Cw_inb inb vss \{0.15f*cscale*wscale\}
Cw_ck ck vss \{0.15f*cscale*wscale\}
Cw_n1 n1 vss \{0.15f*cscale*wscale\}
Cw_x x vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cw_n2 n2 vss \{0.15f*cscale*wscale\}
Cw_qn qn vss \{0.15f*cscale*wscale\}
Cw_n3 n3 vss \{0.15f*cscale*wscale\}
Cw_qb qb vss \{0.15f*cscale*wscale\}
Cd_out out vss \{0.12f*cscale\}
Cd_inb inb vss \{0.04f*cscale\}
Cd_ck ck vss \{0.12f*cscale\}
Cd_n1 n1 vss \{0.08f*cscale\}
Cd_x x vss \{0.06f*cscale\}
Cd_y y vss \{0.06f*cscale\}
Cd_n2 n2 vss \{0.08f*cscale\}
Cd_qn qn vss \{0.08f*cscale\}
Cd_n3 n3 vss \{0.08f*cscale\}
Cd_qb qb vss \{0.04f*cscale\}
Cw_clock ck vss \{0.9f*cscale*wscale\}
Cw_flop qn vss \{0.45f*cscale*wscale\}"}
