v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=d}
C {opin.sym} -250 80 0 0 {name=p3 lab=q}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt nfin=2}
T {unit} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 300 0 0 0 {name=N1n model=nmos_rvt nfin=2}
T {local clock, unit} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=ckb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 600 0 0 0 {name=N3p model=pmos_rvt nfin=2}
T {unit} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 2 0 {name=l9 lab=cki}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 620 30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 900 0 0 0 {name=N3n model=nmos_rvt nfin=2}
T {local clock, unit} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 2 0 {name=l13 lab=cki}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 920 30 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=vss}
C {asap7_nfet.sym} 0 200 0 0 {name=N5n model=nmos_rvt nfin=2}
T {master input, clk low} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 2 0 {name=l17 lab=m}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 20 230 2 0 {name=l19 lab=d}
C {lab_pin.sym} 20 200 2 0 {name=l20 lab=vss}
C {asap7_pfet.sym} 300 200 0 0 {name=N5p model=pmos_rvt nfin=2}
T {matched to nfet} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 2 0 {name=l21 lab=m}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=cki}
C {lab_pin.sym} 320 230 2 0 {name=l23 lab=d}
C {lab_pin.sym} 320 200 2 0 {name=l24 lab=vdd}
C {asap7_pfet.sym} 600 200 0 0 {name=N7p model=pmos_rvt nfin=2}
T {unit} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 2 0 {name=l25 lab=mb}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=m}
C {lab_pin.sym} 620 230 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 200 2 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 900 200 0 0 {name=N7n model=nmos_rvt nfin=2}
T {master, unit} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 2 0 {name=l29 lab=mb}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=m}
C {lab_pin.sym} 920 230 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 200 2 0 {name=l32 lab=vss}
C {asap7_pfet.sym} 0 400 0 0 {name=N9p1 model=pmos_rvt nfin=1}
T {keeper, min fin} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 2 0 {name=l33 lab=N9u}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 20 430 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 2 0 {name=l36 lab=vdd}
C {asap7_pfet.sym} 300 400 0 0 {name=N9p2 model=pmos_rvt nfin=1}
T {keeper, min fin} 340 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 370 2 0 {name=l37 lab=m}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 320 430 2 0 {name=l39 lab=N9u}
C {lab_pin.sym} 320 400 2 0 {name=l40 lab=vdd}
C {asap7_nfet.sym} 600 400 0 0 {name=N9n2 model=nmos_rvt nfin=1}
T {keeper, min fin} 640 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 2 0 {name=l41 lab=m}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=cki}
C {lab_pin.sym} 620 430 2 0 {name=l43 lab=N9w}
C {lab_pin.sym} 620 400 2 0 {name=l44 lab=vss}
C {asap7_nfet.sym} 900 400 0 0 {name=N9n1 model=nmos_rvt nfin=1}
T {keeper, min fin} 940 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 370 2 0 {name=l45 lab=N9w}
C {lab_pin.sym} 880 400 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 920 430 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 400 2 0 {name=l48 lab=vss}
C {asap7_nfet.sym} 0 600 0 0 {name=N13n model=nmos_rvt nfin=2}
T {slave input, clk high} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 2 0 {name=l49 lab=s}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=cki}
C {lab_pin.sym} 20 630 2 0 {name=l51 lab=mb}
C {lab_pin.sym} 20 600 2 0 {name=l52 lab=vss}
C {asap7_pfet.sym} 300 600 0 0 {name=N13p model=pmos_rvt nfin=2}
T {matched to nfet} 340 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 2 0 {name=l53 lab=s}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 320 630 2 0 {name=l55 lab=mb}
C {lab_pin.sym} 320 600 2 0 {name=l56 lab=vdd}
C {asap7_pfet.sym} 600 600 0 0 {name=N15p model=pmos_rvt nfin=2}
T {unit} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 2 0 {name=l57 lab=q}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=s}
C {lab_pin.sym} 620 630 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 620 600 2 0 {name=l60 lab=vdd}
C {asap7_nfet.sym} 900 600 0 0 {name=N15n model=nmos_rvt nfin=2}
T {slave, drives the output} 940 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 2 0 {name=l61 lab=q}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=s}
C {lab_pin.sym} 920 630 2 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 600 2 0 {name=l64 lab=vss}
C {asap7_pfet.sym} 0 800 0 0 {name=N17p1 model=pmos_rvt nfin=1}
T {keeper, min fin} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 2 0 {name=l65 lab=N17u}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=q}
C {lab_pin.sym} 20 830 2 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 800 2 0 {name=l68 lab=vdd}
C {asap7_pfet.sym} 300 800 0 0 {name=N17p2 model=pmos_rvt nfin=1}
T {keeper, min fin} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 770 2 0 {name=l69 lab=s}
C {lab_pin.sym} 280 800 0 0 {name=l70 lab=cki}
C {lab_pin.sym} 320 830 2 0 {name=l71 lab=N17u}
C {lab_pin.sym} 320 800 2 0 {name=l72 lab=vdd}
C {asap7_nfet.sym} 600 800 0 0 {name=N17n2 model=nmos_rvt nfin=1}
T {keeper, min fin} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 770 2 0 {name=l73 lab=s}
C {lab_pin.sym} 580 800 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 620 830 2 0 {name=l75 lab=N17w}
C {lab_pin.sym} 620 800 2 0 {name=l76 lab=vss}
C {asap7_nfet.sym} 900 800 0 0 {name=N17n1 model=nmos_rvt nfin=1}
T {keeper, min fin} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 770 2 0 {name=l77 lab=N17w}
C {lab_pin.sym} 880 800 0 0 {name=l78 lab=q}
C {lab_pin.sym} 920 830 2 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 800 2 0 {name=l80 lab=vss}
C {code_shown.sym} -400 1100 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_clk clk vss \{0.15f*cscale*wscale\}
Cw_d d vss \{0.15f*cscale*wscale\}
Cw_q q vss \{0.15f*cscale*wscale\}
Cw_ckb ckb vss \{0.15f*cscale*wscale\}
Cw_cki cki vss \{0.15f*cscale*wscale\}
Cw_m m vss \{0.15f*cscale*wscale\}
Cw_mb mb vss \{0.15f*cscale*wscale\}
Cw_N9u N9u vss \{0.15f*cscale*wscale\}
Cw_N9w N9w vss \{0.15f*cscale*wscale\}
Cw_s s vss \{0.15f*cscale*wscale\}
Cw_N17u N17u vss \{0.15f*cscale*wscale\}
Cw_N17w N17w vss \{0.15f*cscale*wscale\}
Cd_d d vss \{0.08f*cscale\}
Cd_q q vss \{0.08f*cscale\}
Cd_ckb ckb vss \{0.08f*cscale\}
Cd_cki cki vss \{0.08f*cscale\}
Cd_m m vss \{0.12f*cscale\}
Cd_mb mb vss \{0.16f*cscale\}
Cd_N9u N9u vss \{0.04f*cscale\}
Cd_N9w N9w vss \{0.04f*cscale\}
Cd_s s vss \{0.12f*cscale\}
Cd_N17u N17u vss \{0.04f*cscale\}
Cd_N17w N17w vss \{0.04f*cscale\}"}
