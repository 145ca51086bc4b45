v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=1}
T {as the divider clock input} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 300 0 0 0 {name=N2 model=nmos_rvt nfin=1}
T {as the divider clock input} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 600 0 0 0 {name=N3 model=pmos_rvt nfin=3}
T {as the divider clock input} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=ck}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 900 0 0 0 {name=N4 model=nmos_rvt nfin=3}
T {as the divider clock input} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 0 220 0 0 {name=N5 model=pmos_rvt nfin=9}
T {gate load, the other flops' pmos clock fins} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 300 220 0 0 {name=N6 model=nmos_rvt nfin=12}
T {gate load, the other flops' nmos clock fins} 340 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 190 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 320 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 220 0 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 600 220 0 0 {name=N7 model=pmos_rvt nfin=2}
T {as the output flop, data low} 640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 220 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 620 220 0 0 {name=l28 lab=vdd}
C {asap7_pfet.sym} 900 220 0 0 {name=N8 model=pmos_rvt nfin=2}
T {as the output flop} 940 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 190 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 880 220 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 920 250 0 0 {name=l31 lab=x}
C {lab_pin.sym} 920 220 0 0 {name=l32 lab=vdd}
C {asap7_nfet.sym} 0 440 0 0 {name=N9 model=nmos_rvt nfin=1}
T {as the output flop, data low} 40 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 0 {name=l33 lab=x}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=vss}
C {asap7_pfet.sym} 300 440 0 0 {name=N10 model=pmos_rvt nfin=1}
T {as the output flop} 340 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 410 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 280 440 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 320 470 0 0 {name=l39 lab=y}
C {lab_pin.sym} 320 440 0 0 {name=l40 lab=vdd}
C {asap7_nfet.sym} 600 440 0 0 {name=N11 model=nmos_rvt nfin=2}
T {as the output flop} 640 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 410 0 0 {name=l41 lab=y}
C {lab_pin.sym} 580 440 0 0 {name=l42 lab=x}
C {lab_pin.sym} 620 470 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 620 440 0 0 {name=l44 lab=vss}
C {asap7_nfet.sym} 900 440 0 0 {name=N12 model=nmos_rvt nfin=2}
T {as the output flop} 940 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 410 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 880 440 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 920 470 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 440 0 0 {name=l48 lab=vss}
C {asap7_pfet.sym} 0 660 0 0 {name=N13 model=pmos_rvt nfin=2}
T {as the output flop} 40 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=y}
C {lab_pin.sym} 20 690 0 0 {name=l51 lab=qn}
C {lab_pin.sym} 20 660 0 0 {name=l52 lab=vdd}
C {asap7_nfet.sym} 300 660 0 0 {name=N14 model=nmos_rvt nfin=2}
T {held on so qn also falls, rise path unchanged} 340 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 630 0 0 {name=l53 lab=qn}
C {lab_pin.sym} 280 660 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 320 690 0 0 {name=l55 lab=n3}
C {lab_pin.sym} 320 660 0 0 {name=l56 lab=vss}
C {asap7_nfet.sym} 600 660 0 0 {name=N15 model=nmos_rvt nfin=2}
T {as the output flop} 640 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 0 {name=l57 lab=n3}
C {lab_pin.sym} 580 660 0 0 {name=l58 lab=y}
C {lab_pin.sym} 620 690 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 660 0 0 {name=l60 lab=vss}
C {asap7_pfet.sym} 900 660 0 0 {name=N16 model=pmos_rvt nfin=1}
T {as the output pair} 940 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 630 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 880 660 0 0 {name=l62 lab=qn}
C {lab_pin.sym} 920 690 0 0 {name=l63 lab=qb}
C {lab_pin.sym} 920 660 0 0 {name=l64 lab=vdd}
C {asap7_nfet.sym} 0 880 0 0 {name=N17 model=nmos_rvt nfin=1}
T {as the output pair} 40 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 0 {name=l65 lab=qb}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=qn}
C {lab_pin.sym} 20 910 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l68 lab=vss}
C {asap7_pfet.sym} 300 880 0 0 {name=N18 model=pmos_rvt nfin=3}
T {as the output pair} 340 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 850 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 280 880 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 320 910 0 0 {name=l71 lab=out}
C {lab_pin.sym} 320 880 0 0 {name=l72 lab=vdd}
C {asap7_nfet.sym} 600 880 0 0 {name=N19 model=nmos_rvt nfin=3}
T {as the output pair} 640 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 850 0 0 {name=l73 lab=out}
C {lab_pin.sym} 580 880 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 620 910 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 880 0 0 {name=l76 lab=vss}
C {code_shown.sym} -400 1200 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_ck ck vss \{0.15f*cscale*wscale\}
Cw_in in vss \{0.15f*cscale*wscale\}
Cw_inb inb vss \{0.15f*cscale*wscale\}
Cw_n1 n1 vss \{0.15f*cscale*wscale\}
Cw_n2 n2 vss \{0.15f*cscale*wscale\}
Cw_n3 n3 vss \{0.15f*cscale*wscale\}
Cw_out out vss \{0.15f*cscale*wscale\}
Cw_qb qb vss \{0.15f*cscale*wscale\}
Cw_qn qn vss \{0.15f*cscale*wscale\}
Cw_x x vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cd_ck ck vss \{0.12f*cscale\}
Cd_inb inb vss \{0.04f*cscale\}
Cd_n1 n1 vss \{0.08f*cscale\}
Cd_n2 n2 vss \{0.08f*cscale\}
Cd_n3 n3 vss \{0.08f*cscale\}
Cd_out out vss \{0.12f*cscale\}
Cd_qb qb vss \{0.04f*cscale\}
Cd_qn qn vss \{0.08f*cscale\}
Cd_x x vss \{0.06f*cscale\}
Cd_y y vss \{0.06f*cscale\}
Cw_clock ck vss \{0.9f*cscale*wscale\}
Cw_flop qn vss \{0.45f*cscale*wscale\}"}
