v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snp_fd_start: replica of the ring's hold device and start; h carries the gate load of the dco's hold pin, y ramps as the released ring node into the divider's clock input} -300 -260 0 0 0.4 0.4 {}
T {hb = not h} -20 -110 0 0 0.25 0.25 {}
T {gate load} 360 -110 0 0 0.25 0.25 {}
T {hold nmos, ring node pull-up} 740 -110 0 0 0.25 0.25 {}
T {ring node gate load} 1120 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 90 0 0 {name=p1 lab=h}
C {opin.sym} 1820 90 0 0 {name=p2 lab=y}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 340 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt nfin=8}
T {as the dco's hold_b inverter} -20 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=hb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=h}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 0 180 0 0 {name=N1n model=nmos_rvt nfin=8}
T {as the dco's hold_b inverter} -20 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 2 0 {name=l5 lab=hb}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=h}
C {lab_pin.sym} 20 210 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 180 2 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 380 0 0 0 {name=N3p model=pmos_rvt nfin=24}
T {gate load} 360 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 2 0 {name=l9 lab=hd}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=h}
C {lab_pin.sym} 400 30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 400 0 2 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 380 180 0 0 {name=N3n model=nmos_rvt nfin=24}
T {with N5, the gate load of the 56-fin hold nmos} 360 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 150 2 0 {name=l13 lab=hd}
C {lab_pin.sym} 360 180 0 0 {name=l14 lab=h}
C {lab_pin.sym} 400 210 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 400 180 2 0 {name=l16 lab=vss}
C {asap7_nfet.sym} 760 180 0 0 {name=N5 model=nmos_rvt nfin=7}
T {hold nmos, one eighth} 740 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 150 2 0 {name=l17 lab=y}
C {lab_pin.sym} 740 180 0 0 {name=l18 lab=h}
C {lab_pin.sym} 780 210 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 780 180 2 0 {name=l20 lab=vss}
C {res.sym} 760 0 0 0 {name=R1 value="\{7k*rscale\}" m=1}
T {pull-up: the tuned ring's ramp follows its period, not device speed; with N5 the node lets go early in the hold edge, as the ring does} 740 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -30 2 0 {name=l21 lab=vdd}
C {lab_pin.sym} 760 30 2 0 {name=l22 lab=y}
C {asap7_pfet.sym} 1140 0 0 0 {name=N7p model=pmos_rvt nfin=14}
T {gate load} 1120 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 2 0 {name=l25 lab=yd}
C {lab_pin.sym} 1120 0 0 0 {name=l26 lab=y}
C {lab_pin.sym} 1160 30 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1160 0 2 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 1140 180 0 0 {name=N7n model=nmos_rvt nfin=14}
T {gate load, with R1 the ramp: start and slope of N = 8 and 15 at mid, flat over the corners} 1120 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 150 2 0 {name=l29 lab=yd}
C {lab_pin.sym} 1120 180 0 0 {name=l30 lab=y}
C {lab_pin.sym} 1160 210 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 1160 180 2 0 {name=l32 lab=vss}
C {code_shown.sym} -300 440 0 0 {name=loads only_toplevel=false value="* wire and diffusion loads
Cw_h h vss \{0.15f*cscale*wscale\}
Cw_y y vss \{0.15f*cscale*wscale\}
Cw_hb hb vss \{0.15f*cscale*wscale\}
Cw_hd hd vss \{0.15f*cscale*wscale\}
Cw_yd yd vss \{0.15f*cscale*wscale\}
Cd_y y vss \{0.28f*cscale\}
Cd_hb hb vss \{0.32f*cscale\}
Cd_hd hd vss \{0.96f*cscale\}
Cd_yd yd vss \{0.56f*cscale\}"}
