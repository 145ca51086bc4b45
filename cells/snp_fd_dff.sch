v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_fd_dff: static master-slave flop, rising edge} -300 -260 0 0 0.4 0.4 {}
T {ckb = not clk} -20 -110 0 0 0.25 0.25 {}
T {cki = not ckb} 360 -110 0 0 0.25 0.25 {}
T {master gate and keeper} 740 -110 0 0 0.25 0.25 {}
T {mb = not m, slave gate and keeper} 1120 -110 0 0 0.25 0.25 {}
T {q = not s} 1880 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 430 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 470 0 0 {name=p2 lab=d}
C {opin.sym} 2200 450 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 1060 0 0 {name=p5 lab=vss}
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
C {asap7_nfet.sym} 760 540 0 0 {name=N5n model=nmos_rvt nfin=2}
T {master input, clk low} 740 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 510 2 0 {name=l17 lab=m}
C {lab_pin.sym} 740 540 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 780 570 2 0 {name=l19 lab=d}
C {lab_pin.sym} 780 540 2 0 {name=l20 lab=vss}
C {asap7_pfet.sym} 760 360 0 0 {name=N5p model=pmos_rvt nfin=2}
T {matched to nfet} 740 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 330 2 0 {name=l21 lab=m}
C {lab_pin.sym} 740 360 0 0 {name=l22 lab=cki}
C {lab_pin.sym} 780 390 2 0 {name=l23 lab=d}
C {lab_pin.sym} 780 360 2 0 {name=l24 lab=vdd}
C {asap7_pfet.sym} 1140 0 0 0 {name=N7p model=pmos_rvt nfin=2}
T {unit} 1120 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 2 0 {name=l25 lab=mb}
C {lab_pin.sym} 1120 0 0 0 {name=l26 lab=m}
C {lab_pin.sym} 1160 30 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1160 0 2 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 1140 900 0 0 {name=N7n model=nmos_rvt nfin=2}
T {master, unit} 1120 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 870 2 0 {name=l29 lab=mb}
C {lab_pin.sym} 1120 900 0 0 {name=l30 lab=m}
C {lab_pin.sym} 1160 930 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 1160 900 2 0 {name=l32 lab=vss}
C {asap7_pfet.sym} 760 0 0 0 {name=N9p1 model=pmos_rvt nfin=1}
T {keeper, min fin} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 2 0 {name=l33 lab=N9u}
C {lab_pin.sym} 740 0 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 780 30 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 780 0 2 0 {name=l36 lab=vdd}
C {asap7_pfet.sym} 760 180 0 0 {name=N9p2 model=pmos_rvt nfin=1}
T {keeper, min fin} 740 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 150 2 0 {name=l37 lab=m}
C {lab_pin.sym} 740 180 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 780 210 2 0 {name=l39 lab=N9u}
C {lab_pin.sym} 780 180 2 0 {name=l40 lab=vdd}
C {asap7_nfet.sym} 760 720 0 0 {name=N9n2 model=nmos_rvt nfin=1}
T {keeper, min fin} 740 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 690 2 0 {name=l41 lab=m}
C {lab_pin.sym} 740 720 0 0 {name=l42 lab=cki}
C {lab_pin.sym} 780 750 2 0 {name=l43 lab=N9w}
C {lab_pin.sym} 780 720 2 0 {name=l44 lab=vss}
C {asap7_nfet.sym} 760 900 0 0 {name=N9n1 model=nmos_rvt nfin=1}
T {keeper, min fin} 740 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 870 2 0 {name=l45 lab=N9w}
C {lab_pin.sym} 740 900 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 780 930 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 780 900 2 0 {name=l48 lab=vss}
C {asap7_nfet.sym} 1140 540 0 0 {name=N13n model=nmos_rvt nfin=2}
T {slave input, clk high} 1120 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 510 2 0 {name=l49 lab=s}
C {lab_pin.sym} 1120 540 0 0 {name=l50 lab=cki}
C {lab_pin.sym} 1160 570 2 0 {name=l51 lab=mb}
C {lab_pin.sym} 1160 540 2 0 {name=l52 lab=vss}
C {asap7_pfet.sym} 1140 360 0 0 {name=N13p model=pmos_rvt nfin=2}
T {matched to nfet} 1120 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 330 2 0 {name=l53 lab=s}
C {lab_pin.sym} 1120 360 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 1160 390 2 0 {name=l55 lab=mb}
C {lab_pin.sym} 1160 360 2 0 {name=l56 lab=vdd}
C {asap7_pfet.sym} 1900 0 0 0 {name=N15p model=pmos_rvt nfin=2}
T {unit} 1880 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -30 2 0 {name=l57 lab=q}
C {lab_pin.sym} 1880 0 0 0 {name=l58 lab=s}
C {lab_pin.sym} 1920 30 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1920 0 2 0 {name=l60 lab=vdd}
C {asap7_nfet.sym} 1900 900 0 0 {name=N15n model=nmos_rvt nfin=2}
T {slave, drives the output} 1880 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 870 2 0 {name=l61 lab=q}
C {lab_pin.sym} 1880 900 0 0 {name=l62 lab=s}
C {lab_pin.sym} 1920 930 2 0 {name=l63 lab=vss}
C {lab_pin.sym} 1920 900 2 0 {name=l64 lab=vss}
C {asap7_pfet.sym} 1520 0 0 0 {name=N17p1 model=pmos_rvt nfin=1}
T {keeper, min fin} 1500 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 -30 2 0 {name=l65 lab=N17u}
C {lab_pin.sym} 1500 0 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1540 30 2 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1540 0 2 0 {name=l68 lab=vdd}
C {asap7_pfet.sym} 1520 180 0 0 {name=N17p2 model=pmos_rvt nfin=1}
T {keeper, min fin} 1500 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 150 2 0 {name=l69 lab=s}
C {lab_pin.sym} 1500 180 0 0 {name=l70 lab=cki}
C {lab_pin.sym} 1540 210 2 0 {name=l71 lab=N17u}
C {lab_pin.sym} 1540 180 2 0 {name=l72 lab=vdd}
C {asap7_nfet.sym} 1520 720 0 0 {name=N17n2 model=nmos_rvt nfin=1}
T {keeper, min fin} 1500 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 690 2 0 {name=l73 lab=s}
C {lab_pin.sym} 1500 720 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 1540 750 2 0 {name=l75 lab=N17w}
C {lab_pin.sym} 1540 720 2 0 {name=l76 lab=vss}
C {asap7_nfet.sym} 1520 900 0 0 {name=N17n1 model=nmos_rvt nfin=1}
T {keeper, min fin} 1500 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 870 2 0 {name=l77 lab=N17w}
C {lab_pin.sym} 1500 900 0 0 {name=l78 lab=q}
C {lab_pin.sym} 1540 930 2 0 {name=l79 lab=vss}
C {lab_pin.sym} 1540 900 2 0 {name=l80 lab=vss}
C {code_shown.sym} -300 1160 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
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
