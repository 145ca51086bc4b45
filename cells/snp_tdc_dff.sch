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
C {asap7_pfet.sym} 600 0 0 0 {name=N3 model=pmos_rvt nfin=6}
T {6 fins: rising and falling setup within 1 ps} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=p0}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {asap7_pfet.sym} 900 0 0 0 {name=N4 model=pmos_rvt nfin=6}
T {clocked, open while ck low} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=m}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=p0}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {asap7_nfet.sym} 0 160 0 0 {name=N5 model=nmos_rvt nfin=2}
T {clocked, open while ck low} 40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 0 {name=l17 lab=m}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=n0}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=vss}
C {asap7_nfet.sym} 300 160 0 0 {name=N6 model=nmos_rvt nfin=2}
T {data at the rail side, gate-only tap load} 340 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 130 0 0 {name=l21 lab=n0}
C {lab_pin.sym} 280 160 0 0 {name=l22 lab=d}
C {lab_pin.sym} 320 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 160 0 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 600 160 0 0 {name=N7 model=pmos_rvt nfin=1}
T {master inverter} 640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 130 0 0 {name=l25 lab=mb}
C {lab_pin.sym} 580 160 0 0 {name=l26 lab=m}
C {lab_pin.sym} 620 190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 160 0 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 900 160 0 0 {name=N8 model=nmos_rvt nfin=1}
T {master inverter} 940 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 130 0 0 {name=l29 lab=mb}
C {lab_pin.sym} 880 160 0 0 {name=l30 lab=m}
C {lab_pin.sym} 920 190 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 160 0 0 {name=l32 lab=vss}
C {asap7_pfet.sym} 0 320 0 0 {name=N9 model=pmos_rvt nfin=1}
T {master keeper} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=p1}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
C {asap7_pfet.sym} 300 320 0 0 {name=N10 model=pmos_rvt nfin=1}
T {keeper on while ck high} 340 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 290 0 0 {name=l37 lab=m}
C {lab_pin.sym} 280 320 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 320 350 0 0 {name=l39 lab=p1}
C {lab_pin.sym} 320 320 0 0 {name=l40 lab=vdd}
C {asap7_nfet.sym} 600 320 0 0 {name=N11 model=nmos_rvt nfin=1}
T {keeper on while ck high} 640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 290 0 0 {name=l41 lab=m}
C {lab_pin.sym} 580 320 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 620 350 0 0 {name=l43 lab=n1}
C {lab_pin.sym} 620 320 0 0 {name=l44 lab=vss}
C {asap7_nfet.sym} 900 320 0 0 {name=N12 model=nmos_rvt nfin=1}
T {master keeper} 940 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 290 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 880 320 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 920 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 320 0 0 {name=l48 lab=vss}
C {asap7_nfet.sym} 0 480 0 0 {name=N13 model=nmos_rvt nfin=1}
T {slave gate} 40 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=mb}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=s}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
C {asap7_pfet.sym} 300 480 0 0 {name=N14 model=pmos_rvt nfin=1}
T {slave gate} 340 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 450 0 0 {name=l53 lab=mb}
C {lab_pin.sym} 280 480 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 320 510 0 0 {name=l55 lab=s}
C {lab_pin.sym} 320 480 0 0 {name=l56 lab=vdd}
C {asap7_pfet.sym} 600 480 0 0 {name=N15 model=pmos_rvt nfin=2}
T {drives the logic input} 640 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 450 0 0 {name=l57 lab=q}
C {lab_pin.sym} 580 480 0 0 {name=l58 lab=s}
C {lab_pin.sym} 620 510 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 620 480 0 0 {name=l60 lab=vdd}
C {asap7_nfet.sym} 900 480 0 0 {name=N16 model=nmos_rvt nfin=2}
T {drives the logic input} 940 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 450 0 0 {name=l61 lab=q}
C {lab_pin.sym} 880 480 0 0 {name=l62 lab=s}
C {lab_pin.sym} 920 510 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 480 0 0 {name=l64 lab=vss}
C {asap7_pfet.sym} 0 640 0 0 {name=N17 model=pmos_rvt nfin=1}
T {slave keeper} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 0 {name=l65 lab=p2}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=q}
C {lab_pin.sym} 20 670 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l68 lab=vdd}
C {asap7_pfet.sym} 300 640 0 0 {name=N18 model=pmos_rvt nfin=1}
T {keeper on while ck low} 340 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 610 0 0 {name=l69 lab=s}
C {lab_pin.sym} 280 640 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 320 670 0 0 {name=l71 lab=p2}
C {lab_pin.sym} 320 640 0 0 {name=l72 lab=vdd}
C {asap7_nfet.sym} 600 640 0 0 {name=N19 model=nmos_rvt nfin=1}
T {keeper on while ck low} 640 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 610 0 0 {name=l73 lab=s}
C {lab_pin.sym} 580 640 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 620 670 0 0 {name=l75 lab=n2}
C {lab_pin.sym} 620 640 0 0 {name=l76 lab=vss}
C {asap7_nfet.sym} 900 640 0 0 {name=N20 model=nmos_rvt nfin=1}
T {slave keeper} 940 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 610 0 0 {name=l77 lab=n2}
C {lab_pin.sym} 880 640 0 0 {name=l78 lab=q}
C {lab_pin.sym} 920 670 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 640 0 0 {name=l80 lab=vss}
C {code_shown.sym} -400 1160 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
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
