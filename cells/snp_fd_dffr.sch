v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_fd_dffr: flop with asynchronous reset; r forces the master to zero, so q stays low when r falls while clk is high} -300 -260 0 0 0.4 0.4 {}
T {ckb = not clk} -20 -110 0 0 0.25 0.25 {}
T {cki = not ckb} 360 -110 0 0 0.25 0.25 {}
T {rb = not r} 740 -110 0 0 0.25 0.25 {}
T {master gate and keeper} 1120 -110 0 0 0.25 0.25 {}
T {mb = nand(m, rb), slave gate and keeper} 1500 -110 0 0 0.25 0.25 {}
T {q = nor(s, r)} 2640 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 410 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 450 0 0 {name=p2 lab=d}
C {ipin.sym} -300 490 0 0 {name=p3 lab=r}
C {opin.sym} 3340 450 0 0 {name=p4 lab=q}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 1060 0 0 {name=p6 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt nfin=2}
T {unit} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 0 900 0 0 {name=N1n model=nmos_rvt nfin=2}
T {local clock, unit} -20 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 2 0 {name=l5 lab=ckb}
C {lab_pin.sym} -20 900 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 930 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 900 2 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 380 0 0 0 {name=N3p model=pmos_rvt nfin=2}
T {unit} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 2 0 {name=l9 lab=cki}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 400 30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 400 0 2 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 380 900 0 0 {name=N3n model=nmos_rvt nfin=2}
T {local clock, unit} 360 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 870 2 0 {name=l13 lab=cki}
C {lab_pin.sym} 360 900 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 400 930 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 400 900 2 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 760 0 0 0 {name=N5p model=pmos_rvt nfin=2}
T {unit} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 2 0 {name=l17 lab=rb}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=r}
C {lab_pin.sym} 780 30 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 780 0 2 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 760 900 0 0 {name=N5n model=nmos_rvt nfin=2}
T {reset, unit} 740 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 870 2 0 {name=l21 lab=rb}
C {lab_pin.sym} 740 900 0 0 {name=l22 lab=r}
C {lab_pin.sym} 780 930 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 780 900 2 0 {name=l24 lab=vss}
C {asap7_nfet.sym} 1140 540 0 0 {name=N7n model=nmos_rvt nfin=2}
T {master input, clk low} 1120 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 510 2 0 {name=l25 lab=m}
C {lab_pin.sym} 1120 540 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 1160 570 2 0 {name=l27 lab=d}
C {lab_pin.sym} 1160 540 2 0 {name=l28 lab=vss}
C {asap7_pfet.sym} 1140 360 0 0 {name=N7p model=pmos_rvt nfin=2}
T {matched to nfet} 1120 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 330 2 0 {name=l29 lab=m}
C {lab_pin.sym} 1120 360 0 0 {name=l30 lab=cki}
C {lab_pin.sym} 1160 390 2 0 {name=l31 lab=d}
C {lab_pin.sym} 1160 360 2 0 {name=l32 lab=vdd}
C {asap7_pfet.sym} 1520 0 0 0 {name=N9 model=pmos_rvt nfin=2}
T {master nand, unit} 1500 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 -30 2 0 {name=l33 lab=mb}
C {lab_pin.sym} 1500 0 0 0 {name=l34 lab=m}
C {lab_pin.sym} 1540 30 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1540 0 2 0 {name=l36 lab=vdd}
C {asap7_pfet.sym} 1900 0 0 0 {name=N10 model=pmos_rvt nfin=2}
T {master nand, unit} 1880 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -30 2 0 {name=l37 lab=mb}
C {lab_pin.sym} 1880 0 0 0 {name=l38 lab=rb}
C {lab_pin.sym} 1920 30 2 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1920 0 2 0 {name=l40 lab=vdd}
C {asap7_nfet.sym} 1520 720 0 0 {name=N11 model=nmos_rvt nfin=4}
T {nand series, doubled} 1500 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 690 2 0 {name=l41 lab=mb}
C {lab_pin.sym} 1500 720 0 0 {name=l42 lab=m}
C {lab_pin.sym} 1540 750 2 0 {name=l43 lab=mx}
C {lab_pin.sym} 1540 720 2 0 {name=l44 lab=vss}
C {asap7_nfet.sym} 1520 900 0 0 {name=N12 model=nmos_rvt nfin=4}
T {nand series, doubled} 1500 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 870 2 0 {name=l45 lab=mx}
C {lab_pin.sym} 1500 900 0 0 {name=l46 lab=rb}
C {lab_pin.sym} 1540 930 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 1540 900 2 0 {name=l48 lab=vss}
C {asap7_pfet.sym} 1140 0 0 0 {name=N13p1 model=pmos_rvt nfin=1}
T {keeper, min fin} 1120 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 2 0 {name=l49 lab=N13u}
C {lab_pin.sym} 1120 0 0 0 {name=l50 lab=mb}
C {lab_pin.sym} 1160 30 2 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1160 0 2 0 {name=l52 lab=vdd}
C {asap7_pfet.sym} 1140 180 0 0 {name=N13p2 model=pmos_rvt nfin=1}
T {keeper, min fin} 1120 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 150 2 0 {name=l53 lab=m}
C {lab_pin.sym} 1120 180 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 1160 210 2 0 {name=l55 lab=N13u}
C {lab_pin.sym} 1160 180 2 0 {name=l56 lab=vdd}
C {asap7_nfet.sym} 1140 720 0 0 {name=N13n2 model=nmos_rvt nfin=1}
T {keeper, min fin} 1120 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 690 2 0 {name=l57 lab=m}
C {lab_pin.sym} 1120 720 0 0 {name=l58 lab=cki}
C {lab_pin.sym} 1160 750 2 0 {name=l59 lab=N13w}
C {lab_pin.sym} 1160 720 2 0 {name=l60 lab=vss}
C {asap7_nfet.sym} 1140 900 0 0 {name=N13n1 model=nmos_rvt nfin=1}
T {keeper, min fin} 1120 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 870 2 0 {name=l61 lab=N13w}
C {lab_pin.sym} 1120 900 0 0 {name=l62 lab=mb}
C {lab_pin.sym} 1160 930 2 0 {name=l63 lab=vss}
C {lab_pin.sym} 1160 900 2 0 {name=l64 lab=vss}
C {asap7_nfet.sym} 1520 540 0 0 {name=N17n model=nmos_rvt nfin=2}
T {slave input, clk high} 1500 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 510 2 0 {name=l65 lab=s}
C {lab_pin.sym} 1500 540 0 0 {name=l66 lab=cki}
C {lab_pin.sym} 1540 570 2 0 {name=l67 lab=mb}
C {lab_pin.sym} 1540 540 2 0 {name=l68 lab=vss}
C {asap7_pfet.sym} 1520 360 0 0 {name=N17p model=pmos_rvt nfin=2}
T {matched to nfet} 1500 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 330 2 0 {name=l69 lab=s}
C {lab_pin.sym} 1500 360 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 1540 390 2 0 {name=l71 lab=mb}
C {lab_pin.sym} 1540 360 2 0 {name=l72 lab=vdd}
C {asap7_pfet.sym} 2660 0 0 0 {name=N19 model=pmos_rvt nfin=4}
T {slave nor series, doubled} 2640 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 -30 2 0 {name=l73 lab=qx}
C {lab_pin.sym} 2640 0 0 0 {name=l74 lab=s}
C {lab_pin.sym} 2680 30 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2680 0 2 0 {name=l76 lab=vdd}
C {asap7_pfet.sym} 2660 180 0 0 {name=N20 model=pmos_rvt nfin=4}
T {slave nor series, doubled} 2640 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 150 2 0 {name=l77 lab=q}
C {lab_pin.sym} 2640 180 0 0 {name=l78 lab=r}
C {lab_pin.sym} 2680 210 2 0 {name=l79 lab=qx}
C {lab_pin.sym} 2680 180 2 0 {name=l80 lab=vdd}
C {asap7_nfet.sym} 2660 900 0 0 {name=N21 model=nmos_rvt nfin=2}
T {slave nor, unit} 2640 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 870 2 0 {name=l81 lab=q}
C {lab_pin.sym} 2640 900 0 0 {name=l82 lab=s}
C {lab_pin.sym} 2680 930 2 0 {name=l83 lab=vss}
C {lab_pin.sym} 2680 900 2 0 {name=l84 lab=vss}
C {asap7_nfet.sym} 3040 900 0 0 {name=N22 model=nmos_rvt nfin=2}
T {slave nor, unit} 3020 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 870 2 0 {name=l85 lab=q}
C {lab_pin.sym} 3020 900 0 0 {name=l86 lab=r}
C {lab_pin.sym} 3060 930 2 0 {name=l87 lab=vss}
C {lab_pin.sym} 3060 900 2 0 {name=l88 lab=vss}
C {asap7_pfet.sym} 2280 0 0 0 {name=N23p1 model=pmos_rvt nfin=1}
T {keeper, min fin} 2260 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 -30 2 0 {name=l89 lab=N23u}
C {lab_pin.sym} 2260 0 0 0 {name=l90 lab=q}
C {lab_pin.sym} 2300 30 2 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2300 0 2 0 {name=l92 lab=vdd}
C {asap7_pfet.sym} 2280 180 0 0 {name=N23p2 model=pmos_rvt nfin=1}
T {keeper, min fin} 2260 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 150 2 0 {name=l93 lab=s}
C {lab_pin.sym} 2260 180 0 0 {name=l94 lab=cki}
C {lab_pin.sym} 2300 210 2 0 {name=l95 lab=N23u}
C {lab_pin.sym} 2300 180 2 0 {name=l96 lab=vdd}
C {asap7_nfet.sym} 1900 720 0 0 {name=N23n2 model=nmos_rvt nfin=1}
T {keeper, min fin} 1880 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 690 2 0 {name=l97 lab=s}
C {lab_pin.sym} 1880 720 0 0 {name=l98 lab=ckb}
C {lab_pin.sym} 1920 750 2 0 {name=l99 lab=N23w}
C {lab_pin.sym} 1920 720 2 0 {name=l100 lab=vss}
C {asap7_nfet.sym} 1900 900 0 0 {name=N23n1 model=nmos_rvt nfin=1}
T {keeper, min fin} 1880 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 870 2 0 {name=l101 lab=N23w}
C {lab_pin.sym} 1880 900 0 0 {name=l102 lab=q}
C {lab_pin.sym} 1920 930 2 0 {name=l103 lab=vss}
C {lab_pin.sym} 1920 900 2 0 {name=l104 lab=vss}
C {code_shown.sym} -300 1160 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_clk clk vss \{0.15f*cscale*wscale\}
Cw_d d vss \{0.15f*cscale*wscale\}
Cw_r r vss \{0.15f*cscale*wscale\}
Cw_q q vss \{0.15f*cscale*wscale\}
Cw_ckb ckb vss \{0.15f*cscale*wscale\}
Cw_cki cki vss \{0.15f*cscale*wscale\}
Cw_rb rb vss \{0.15f*cscale*wscale\}
Cw_m m vss \{0.15f*cscale*wscale\}
Cw_mb mb vss \{0.15f*cscale*wscale\}
Cw_mx mx vss \{0.15f*cscale*wscale\}
Cw_N13u N13u vss \{0.15f*cscale*wscale\}
Cw_N13w N13w vss \{0.15f*cscale*wscale\}
Cw_s s vss \{0.15f*cscale*wscale\}
Cw_qx qx vss \{0.15f*cscale*wscale\}
Cw_N23u N23u vss \{0.15f*cscale*wscale\}
Cw_N23w N23w vss \{0.15f*cscale*wscale\}
Cd_d d vss \{0.08f*cscale\}
Cd_q q vss \{0.16f*cscale\}
Cd_ckb ckb vss \{0.08f*cscale\}
Cd_cki cki vss \{0.08f*cscale\}
Cd_rb rb vss \{0.08f*cscale\}
Cd_m m vss \{0.12f*cscale\}
Cd_mb mb vss \{0.24f*cscale\}
Cd_mx mx vss \{0.16f*cscale\}
Cd_N13u N13u vss \{0.04f*cscale\}
Cd_N13w N13w vss \{0.04f*cscale\}
Cd_s s vss \{0.12f*cscale\}
Cd_qx qx vss \{0.16f*cscale\}
Cd_N23u N23u vss \{0.04f*cscale\}
Cd_N23w N23w vss \{0.04f*cscale\}"}
