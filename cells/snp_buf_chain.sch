v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_buf_chain: phase buffer, four inverters tapered 3, 10, 30 and 90 fins} -300 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 90 0 0 {name=p1 lab=in}
C {opin.sym} 1440 90 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 340 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=3}
T {small ring load} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=mid1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 0 180 0 0 {name=N2 model=nmos_rvt nfin=3}
T {matched to pmos} -20 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 2 0 {name=l5 lab=mid1}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 210 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 180 2 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 380 0 0 0 {name=N3 model=pmos_rvt nfin=10}
T {taper 3.3} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 2 0 {name=l9 lab=mid2}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=mid1}
C {lab_pin.sym} 400 30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 400 0 2 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 380 180 0 0 {name=N4 model=nmos_rvt nfin=10}
T {matched to pmos} 360 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 150 2 0 {name=l13 lab=mid2}
C {lab_pin.sym} 360 180 0 0 {name=l14 lab=mid1}
C {lab_pin.sym} 400 210 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 400 180 2 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 760 0 0 0 {name=N5 model=pmos_rvt nfin=30}
T {taper 3} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 2 0 {name=l17 lab=mid3}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=mid2}
C {lab_pin.sym} 780 30 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 780 0 2 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 760 180 0 0 {name=N6 model=nmos_rvt nfin=30}
T {matched to pmos} 740 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 150 2 0 {name=l21 lab=mid3}
C {lab_pin.sym} 740 180 0 0 {name=l22 lab=mid2}
C {lab_pin.sym} 780 210 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 780 180 2 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 1140 0 0 0 {name=N7 model=pmos_rvt nfin=90}
T {taper 3, 200 fF edge near 30 ps} 1120 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 2 0 {name=l25 lab=out}
C {lab_pin.sym} 1120 0 0 0 {name=l26 lab=mid3}
C {lab_pin.sym} 1160 30 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1160 0 2 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 1140 180 0 0 {name=N8 model=nmos_rvt nfin=90}
T {matched to pmos} 1120 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 150 2 0 {name=l29 lab=out}
C {lab_pin.sym} 1120 180 0 0 {name=l30 lab=mid3}
C {lab_pin.sym} 1160 210 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 1160 180 2 0 {name=l32 lab=vss}
C {code_shown.sym} -300 440 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_in in vss \{0.15f*cscale*wscale\}
Cw_out out vss \{0.15f*cscale*wscale\}
Cw_mid1 mid1 vss \{0.15f*cscale*wscale\}
Cw_mid2 mid2 vss \{0.15f*cscale*wscale\}
Cw_mid3 mid3 vss \{0.15f*cscale*wscale\}
Cd_out out vss \{3.60f*cscale\}
Cd_mid1 mid1 vss \{0.12f*cscale\}
Cd_mid2 mid2 vss \{0.40f*cscale\}
Cd_mid3 mid3 vss \{1.20f*cscale\}"}
