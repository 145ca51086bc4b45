v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_div_ckgen: local clock, ck and ckb from one input} -300 -260 0 0 0.4 0.4 {}
T {inb = not in} -20 -110 0 0 0.25 0.25 {}
T {ck = not inb} 360 -110 0 0 0.25 0.25 {}
T {ckb = not ck} 740 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 90 0 0 {name=p1 lab=in}
C {opin.sym} 1060 70 0 0 {name=p2 lab=ck}
C {opin.sym} 1060 110 0 0 {name=p3 lab=ckb}
C {iopin.sym} -300 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 340 0 0 {name=p5 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=1}
T {one fin, light input load} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 0 180 0 0 {name=N2 model=nmos_rvt nfin=1}
T {matched to the pull-up} -20 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 2 0 {name=l5 lab=inb}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 210 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 180 2 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 380 0 0 0 {name=N3 model=pmos_rvt nfin=3}
T {drives 16 to 22 fins} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 400 30 2 0 {name=l11 lab=ck}
C {lab_pin.sym} 400 0 2 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 380 180 0 0 {name=N4 model=nmos_rvt nfin=3}
T {matched to the pull-up} 360 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 150 2 0 {name=l13 lab=ck}
C {lab_pin.sym} 360 180 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 400 210 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 400 180 2 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 760 0 0 0 {name=N5 model=pmos_rvt nfin=3}
T {drives 16 to 18 fins} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 2 0 {name=l17 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 780 30 2 0 {name=l19 lab=ckb}
C {lab_pin.sym} 780 0 2 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 760 180 0 0 {name=N6 model=nmos_rvt nfin=3}
T {matched to the pull-up} 740 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 150 2 0 {name=l21 lab=ckb}
C {lab_pin.sym} 740 180 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 780 210 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 780 180 2 0 {name=l24 lab=vss}
C {code_shown.sym} -300 440 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_in in vss \{0.15f*cscale*wscale\}
Cw_ck ck vss \{0.15f*cscale*wscale\}
Cw_ckb ckb vss \{0.15f*cscale*wscale\}
Cw_inb inb vss \{0.15f*cscale*wscale\}
Cd_ck ck vss \{0.12f*cscale\}
Cd_ckb ckb vss \{0.12f*cscale\}
Cd_inb inb vss \{0.04f*cscale\}"}
