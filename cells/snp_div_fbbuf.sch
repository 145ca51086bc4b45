v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_div_fbbuf: fb output pair of the retime flop, 2 and 6 fins} -300 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 90 0 0 {name=p1 lab=in}
C {opin.sym} 680 90 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 340 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=2}
T {two fins, fanout 3 into the output pair} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 0 180 0 0 {name=N2 model=nmos_rvt nfin=2}
T {matched to the pull-up} -20 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 2 0 {name=l5 lab=inb}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 210 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 180 2 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 380 0 0 0 {name=N3 model=pmos_rvt nfin=6}
T {six fins, fb edge near ref's at the PFD} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 400 30 2 0 {name=l11 lab=out}
C {lab_pin.sym} 400 0 2 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 380 180 0 0 {name=N4 model=nmos_rvt nfin=6}
T {matched to the pull-up} 360 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 150 2 0 {name=l13 lab=out}
C {lab_pin.sym} 360 180 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 400 210 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 400 180 2 0 {name=l16 lab=vss}
C {code_shown.sym} -300 440 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_in in vss \{0.15f*cscale*wscale\}
Cw_out out vss \{0.15f*cscale*wscale\}
Cw_inb inb vss \{0.15f*cscale*wscale\}
Cd_out out vss \{0.24f*cscale\}
Cd_inb inb vss \{0.08f*cscale\}"}
