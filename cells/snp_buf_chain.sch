v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -150 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 -100 0 0 {name=N1 model=pmos_rvt nfin=3}
T {small ring load} 40 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=mid1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
C {asap7_nfet.sym} 0 0 0 0 {name=N2 model=nmos_rvt nfin=3}
T {matched to pmos} 40 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=mid1}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {asap7_pfet.sym} 300 -100 0 0 {name=N3 model=pmos_rvt nfin=10}
T {taper 3.3} 340 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=mid2}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=mid1}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=vdd}
C {asap7_nfet.sym} 300 0 0 0 {name=N4 model=nmos_rvt nfin=10}
T {matched to pmos} 340 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=mid2}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=mid1}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vss}
C {asap7_pfet.sym} 600 -100 0 0 {name=N5 model=pmos_rvt nfin=30}
T {taper 3} 640 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=mid3}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=mid2}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=vdd}
C {asap7_nfet.sym} 600 0 0 0 {name=N6 model=nmos_rvt nfin=30}
T {matched to pmos} 640 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=mid3}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=mid2}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
C {asap7_pfet.sym} 900 -100 0 0 {name=N7 model=pmos_rvt nfin=90}
T {taper 3, 200 fF edge near 30 ps} 940 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -130 0 0 {name=l29 lab=out}
C {lab_pin.sym} 880 -100 0 0 {name=l30 lab=mid3}
C {lab_pin.sym} 920 -70 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 920 -100 0 0 {name=l32 lab=vdd}
C {asap7_nfet.sym} 900 0 0 0 {name=N8 model=nmos_rvt nfin=90}
T {matched to pmos} 940 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l33 lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=mid3}
C {lab_pin.sym} 920 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=vss}
C {code_shown.sym} -400 200 0 0 {name=loads only_toplevel=false value="* wire loads
Cw_in in vss \{0.15f*cscale*wscale\}
Cw_mid1 mid1 vss \{0.15f*cscale*wscale\}
Cw_mid2 mid2 vss \{0.15f*cscale*wscale\}
Cw_mid3 mid3 vss \{0.15f*cscale*wscale\}
Cw_out out vss \{0.15f*cscale*wscale\}
* diffusion loads
Cd_mid1 mid1 vss \{0.12f*cscale\}
Cd_mid2 mid2 vss \{0.4f*cscale\}
Cd_mid3 mid3 vss \{1.2f*cscale\}
Cd_out out vss \{3.6f*cscale\}"}
