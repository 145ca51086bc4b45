v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_tdc_dff: static master-slave flop, rising edge} -300 -260 0 0 0.4 0.4 {}
T {ckb = not ck} -20 -110 0 0 0.25 0.25 {}
T {master, clocked inverter and keeper} 360 -110 0 0 0.25 0.25 {}
T {mb = not m, slave gate and keeper} 1120 -110 0 0 0.25 0.25 {}
T {q = not s} 1880 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 430 0 0 {name=p1 lab=d}
C {ipin.sym} -300 470 0 0 {name=p2 lab=ck}
C {opin.sym} 2200 450 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 1060 0 0 {name=p5 lab=vss}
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
C {asap7_pfet.sym} 380 0 0 0 {name=N3 model=pmos_rvt nfin=6}
T {6 fins: rising and falling setup within 1 ps} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=p0}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 400 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l12 lab=vdd}
C {asap7_pfet.sym} 380 180 0 0 {name=N4 model=pmos_rvt nfin=6}
T {clocked, open while ck low} 360 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 150 0 0 {name=l13 lab=m}
C {lab_pin.sym} 360 180 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 400 210 0 0 {name=l15 lab=p0}
C {lab_pin.sym} 400 180 0 0 {name=l16 lab=vdd}
C {asap7_nfet.sym} 380 720 0 0 {name=N5 model=nmos_rvt nfin=2}
T {clocked, open while ck low} 360 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 690 0 0 {name=l17 lab=m}
C {lab_pin.sym} 360 720 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 400 750 0 0 {name=l19 lab=n0}
C {lab_pin.sym} 400 720 0 0 {name=l20 lab=vss}
C {asap7_nfet.sym} 380 900 0 0 {name=N6 model=nmos_rvt nfin=2}
T {data at the rail side, gate-only tap load} 360 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 870 0 0 {name=l21 lab=n0}
C {lab_pin.sym} 360 900 0 0 {name=l22 lab=d}
C {lab_pin.sym} 400 930 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 400 900 0 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 1140 0 0 0 {name=N7 model=pmos_rvt nfin=1}
T {master inverter} 1120 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 0 0 {name=l25 lab=mb}
C {lab_pin.sym} 1120 0 0 0 {name=l26 lab=m}
C {lab_pin.sym} 1160 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1160 0 0 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 1140 900 0 0 {name=N8 model=nmos_rvt nfin=1}
T {master inverter} 1120 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 870 0 0 {name=l29 lab=mb}
C {lab_pin.sym} 1120 900 0 0 {name=l30 lab=m}
C {lab_pin.sym} 1160 930 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1160 900 0 0 {name=l32 lab=vss}
C {asap7_pfet.sym} 760 0 0 0 {name=N9 model=pmos_rvt nfin=1}
T {master keeper} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 0 0 {name=l33 lab=p1}
C {lab_pin.sym} 740 0 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 780 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l36 lab=vdd}
C {asap7_pfet.sym} 760 180 0 0 {name=N10 model=pmos_rvt nfin=1}
T {keeper on while ck high} 740 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 150 0 0 {name=l37 lab=m}
C {lab_pin.sym} 740 180 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 780 210 0 0 {name=l39 lab=p1}
C {lab_pin.sym} 780 180 0 0 {name=l40 lab=vdd}
C {asap7_nfet.sym} 760 720 0 0 {name=N11 model=nmos_rvt nfin=1}
T {keeper on while ck high} 740 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 690 0 0 {name=l41 lab=m}
C {lab_pin.sym} 740 720 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 780 750 0 0 {name=l43 lab=n1}
C {lab_pin.sym} 780 720 0 0 {name=l44 lab=vss}
C {asap7_nfet.sym} 760 900 0 0 {name=N12 model=nmos_rvt nfin=1}
T {master keeper} 740 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 870 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 740 900 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 780 930 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 780 900 0 0 {name=l48 lab=vss}
C {asap7_nfet.sym} 1140 540 0 0 {name=N13 model=nmos_rvt nfin=1}
T {slave gate} 1120 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 510 0 0 {name=l49 lab=mb}
C {lab_pin.sym} 1120 540 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 1160 570 0 0 {name=l51 lab=s}
C {lab_pin.sym} 1160 540 0 0 {name=l52 lab=vss}
C {asap7_pfet.sym} 1140 360 0 0 {name=N14 model=pmos_rvt nfin=1}
T {slave gate} 1120 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 330 0 0 {name=l53 lab=mb}
C {lab_pin.sym} 1120 360 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 1160 390 0 0 {name=l55 lab=s}
C {lab_pin.sym} 1160 360 0 0 {name=l56 lab=vdd}
C {asap7_pfet.sym} 1900 0 0 0 {name=N15 model=pmos_rvt nfin=2}
T {drives the logic input} 1880 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -30 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1880 0 0 0 {name=l58 lab=s}
C {lab_pin.sym} 1920 30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l60 lab=vdd}
C {asap7_nfet.sym} 1900 900 0 0 {name=N16 model=nmos_rvt nfin=2}
T {drives the logic input} 1880 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 870 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1880 900 0 0 {name=l62 lab=s}
C {lab_pin.sym} 1920 930 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1920 900 0 0 {name=l64 lab=vss}
C {asap7_pfet.sym} 1520 0 0 0 {name=N17 model=pmos_rvt nfin=1}
T {slave keeper} 1500 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 -30 0 0 {name=l65 lab=p2}
C {lab_pin.sym} 1500 0 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1540 30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l68 lab=vdd}
C {asap7_pfet.sym} 1520 180 0 0 {name=N18 model=pmos_rvt nfin=1}
T {keeper on while ck low} 1500 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 150 0 0 {name=l69 lab=s}
C {lab_pin.sym} 1500 180 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 1540 210 0 0 {name=l71 lab=p2}
C {lab_pin.sym} 1540 180 0 0 {name=l72 lab=vdd}
C {asap7_nfet.sym} 1520 720 0 0 {name=N19 model=nmos_rvt nfin=1}
T {keeper on while ck low} 1500 782 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 690 0 0 {name=l73 lab=s}
C {lab_pin.sym} 1500 720 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 1540 750 0 0 {name=l75 lab=n2}
C {lab_pin.sym} 1540 720 0 0 {name=l76 lab=vss}
C {asap7_nfet.sym} 1520 900 0 0 {name=N20 model=nmos_rvt nfin=1}
T {slave keeper} 1500 962 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 870 0 0 {name=l77 lab=n2}
C {lab_pin.sym} 1500 900 0 0 {name=l78 lab=q}
C {lab_pin.sym} 1540 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1540 900 0 0 {name=l80 lab=vss}
C {code_shown.sym} -300 1160 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_d d vss \{0.15f*cscale*wscale\}
Cw_ck ck vss \{0.15f*cscale*wscale\}
Cw_q q vss \{0.15f*cscale*wscale\}
Cw_ckb ckb vss \{0.15f*cscale*wscale\}
Cw_m m vss \{0.15f*cscale*wscale\}
Cw_mb mb vss \{0.15f*cscale*wscale\}
Cw_n0 n0 vss \{0.15f*cscale*wscale\}
Cw_n1 n1 vss \{0.15f*cscale*wscale\}
Cw_n2 n2 vss \{0.15f*cscale*wscale\}
Cw_p0 p0 vss \{0.15f*cscale*wscale\}
Cw_p1 p1 vss \{0.15f*cscale*wscale\}
Cw_p2 p2 vss \{0.15f*cscale*wscale\}
Cw_s s vss \{0.15f*cscale*wscale\}
Cd_q q vss \{0.08f*cscale\}
Cd_ckb ckb vss \{0.04f*cscale\}
Cd_m m vss \{0.20f*cscale\}
Cd_mb mb vss \{0.08f*cscale\}
Cd_n0 n0 vss \{0.08f*cscale\}
Cd_n1 n1 vss \{0.04f*cscale\}
Cd_n2 n2 vss \{0.04f*cscale\}
Cd_p0 p0 vss \{0.24f*cscale\}
Cd_p1 p1 vss \{0.04f*cscale\}
Cd_p2 p2 vss \{0.04f*cscale\}
Cd_s s vss \{0.08f*cscale\}"}
