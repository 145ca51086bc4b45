v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {opin.sym} 1200 0 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt nfin=16}
T {slvt, 16 fins: wire load a small share} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=o}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 300 0 0 0 {name=N2 model=nmos_slvt nfin=16}
T {matched to the pfet, even and odd taps alike} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=o}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {res.sym} 0 160 0 0 {name=R1 value=\{800*rscale\} m=1}
T {series R narrows the ss/ff step spread} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 130 0 0 {name=l9 lab=o}
C {lab_pin.sym} 0 190 0 0 {name=l10 lab=y}
C {code_shown.sym} -400 360 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_a a vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cw_o o vss \{0.15f*cscale*wscale\}
Cd_o o vss \{0.64f*cscale\}"}
