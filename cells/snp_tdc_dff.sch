v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck}
C {opin.sym} 1200 0 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=1}
T {local clock inverter} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 300 0 0 0 {name=N2 model=nmos_rvt nfin=1}
T {local clock inverter} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {asap7_nfet.sym} 600 0 0 0 {name=N3 model=nmos_rvt nfin=1}
T {master gate, min load on the tap} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=d}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=m}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {asap7_pfet.sym} 900 0 0 0 {name=N4 model=pmos_rvt nfin=1}
T {master gate} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=d}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=m}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {asap7_pfet.sym} 0 160 0 0 {name=N5 model=pmos_rvt nfin=1}
T {master inverter} 40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 0 {name=l17 lab=mb}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=m}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 300 160 0 0 {name=N6 model=nmos_rvt nfin=1}
T {master inverter} 340 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 130 0 0 {name=l21 lab=mb}
C {lab_pin.sym} 280 160 0 0 {name=l22 lab=m}
C {lab_pin.sym} 320 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 160 0 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 600 160 0 0 {name=N7 model=pmos_rvt nfin=1}
T {master keeper, weak} 640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 130 0 0 {name=l25 lab=p1}
C {lab_pin.sym} 580 160 0 0 {name=l26 lab=mb}
C {lab_pin.sym} 620 190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 160 0 0 {name=l28 lab=vdd}
C {asap7_pfet.sym} 900 160 0 0 {name=N8 model=pmos_rvt nfin=1}
T {keeper on while ck high} 940 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 130 0 0 {name=l29 lab=m}
C {lab_pin.sym} 880 160 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 920 190 0 0 {name=l31 lab=p1}
C {lab_pin.sym} 920 160 0 0 {name=l32 lab=vdd}
C {asap7_nfet.sym} 0 320 0 0 {name=N9 model=nmos_rvt nfin=1}
T {keeper on while ck high} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=m}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vss}
C {asap7_nfet.sym} 300 320 0 0 {name=N10 model=nmos_rvt nfin=1}
T {master keeper, weak} 340 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 290 0 0 {name=l37 lab=n1}
C {lab_pin.sym} 280 320 0 0 {name=l38 lab=mb}
C {lab_pin.sym} 320 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 320 0 0 {name=l40 lab=vss}
C {asap7_nfet.sym} 600 320 0 0 {name=N11 model=nmos_rvt nfin=1}
T {slave gate} 640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 290 0 0 {name=l41 lab=mb}
C {lab_pin.sym} 580 320 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 620 350 0 0 {name=l43 lab=s}
C {lab_pin.sym} 620 320 0 0 {name=l44 lab=vss}
C {asap7_pfet.sym} 900 320 0 0 {name=N12 model=pmos_rvt nfin=1}
T {slave gate} 940 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 290 0 0 {name=l45 lab=mb}
C {lab_pin.sym} 880 320 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 920 350 0 0 {name=l47 lab=s}
C {lab_pin.sym} 920 320 0 0 {name=l48 lab=vdd}
C {asap7_pfet.sym} 0 480 0 0 {name=N13 model=pmos_rvt nfin=2}
T {drives the logic input} 40 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=q}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=s}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vdd}
C {asap7_nfet.sym} 300 480 0 0 {name=N14 model=nmos_rvt nfin=2}
T {drives the logic input} 340 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 450 0 0 {name=l53 lab=q}
C {lab_pin.sym} 280 480 0 0 {name=l54 lab=s}
C {lab_pin.sym} 320 510 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 480 0 0 {name=l56 lab=vss}
C {asap7_pfet.sym} 600 480 0 0 {name=N15 model=pmos_rvt nfin=1}
T {slave keeper} 640 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 450 0 0 {name=l57 lab=p2}
C {lab_pin.sym} 580 480 0 0 {name=l58 lab=q}
C {lab_pin.sym} 620 510 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 620 480 0 0 {name=l60 lab=vdd}
C {asap7_pfet.sym} 900 480 0 0 {name=N16 model=pmos_rvt nfin=1}
T {keeper on while ck low} 940 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 450 0 0 {name=l61 lab=s}
C {lab_pin.sym} 880 480 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 920 510 0 0 {name=l63 lab=p2}
C {lab_pin.sym} 920 480 0 0 {name=l64 lab=vdd}
C {asap7_nfet.sym} 0 640 0 0 {name=N17 model=nmos_rvt nfin=1}
T {keeper on while ck low} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 0 {name=l65 lab=s}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=ckb}
C {lab_pin.sym} 20 670 0 0 {name=l67 lab=n2}
C {lab_pin.sym} 20 640 0 0 {name=l68 lab=vss}
C {asap7_nfet.sym} 300 640 0 0 {name=N18 model=nmos_rvt nfin=1}
T {slave keeper} 340 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 610 0 0 {name=l69 lab=n2}
C {lab_pin.sym} 280 640 0 0 {name=l70 lab=q}
C {lab_pin.sym} 320 670 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 640 0 0 {name=l72 lab=vss}
C {code_shown.sym} -400 1000 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_d d vss \{0.15f*cscale*wscale\}
Cw_ck ck vss \{0.15f*cscale*wscale\}
Cw_q q vss \{0.15f*cscale*wscale\}
Cw_ckb ckb vss \{0.15f*cscale*wscale\}
Cw_m m vss \{0.15f*cscale*wscale\}
Cw_mb mb vss \{0.15f*cscale*wscale\}
Cw_n1 n1 vss \{0.15f*cscale*wscale\}
Cw_n2 n2 vss \{0.15f*cscale*wscale\}
Cw_p1 p1 vss \{0.15f*cscale*wscale\}
Cw_p2 p2 vss \{0.15f*cscale*wscale\}
Cw_s s vss \{0.15f*cscale*wscale\}
Cd_d d vss \{0.04f*cscale\}
Cd_q q vss \{0.08f*cscale\}
Cd_ckb ckb vss \{0.04f*cscale\}
Cd_m m vss \{0.08f*cscale\}
Cd_mb mb vss \{0.08f*cscale\}
Cd_n1 n1 vss \{0.04f*cscale\}
Cd_n2 n2 vss \{0.04f*cscale\}
Cd_p1 p1 vss \{0.04f*cscale\}
Cd_p2 p2 vss \{0.04f*cscale\}
Cd_s s vss \{0.08f*cscale\}"}
