v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_tdc_tap: delay-line tap, slvt inverter and 800-ohm series R} -300 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 180 0 0 {name=p1 lab=a}
C {opin.sym} 300 180 0 0 {name=p2 lab=y}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 520 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt nfin=16}
T {slvt, 16 fins: wire load a small share} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=o}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 0 360 0 0 {name=N2 model=nmos_slvt nfin=16}
T {matched to the pfet, even and odd taps alike} -20 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l5 lab=o}
C {lab_pin.sym} -20 360 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 390 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l8 lab=vss}
C {res.sym} 0 180 0 0 {name=R1 value=\{800*rscale\} m=1}
T {series R narrows the ss/ff step spread} -20 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 150 0 0 {name=l9 lab=o}
C {lab_pin.sym} 0 210 0 0 {name=l10 lab=y}
C {code_shown.sym} -300 620 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_a a vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cw_o o vss \{0.15f*cscale*wscale\}
Cd_o o vss \{0.64f*cscale\}"}
