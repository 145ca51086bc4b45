v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 -150 0 0 {name=p2 lab=in}
C {opin.sym} -400 -100 0 0 {name=p3 lab=op}
C {opin.sym} -400 -50 0 0 {name=p4 lab=on}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 50 0 0 {name=p6 lab=vss}
C {asap7_pfet.sym} 0 -200 0 0 {name=N1 model=pmos_rvt nfin=40}
T {main drive, sets fmax at ss with wire loads} 40 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=op}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=ip}
C {lab_pin.sym} 20 -170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=vdd}
C {asap7_nfet.sym} 0 -100 0 0 {name=N2 model=nmos_rvt nfin=40}
T {main drive, sets fmax at ss with wire loads} 40 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l11 lab=op}
C {lab_pin.sym} -20 -100 0 0 {name=l12 lab=ip}
C {lab_pin.sym} 20 -70 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l14 lab=vss}
C {asap7_pfet.sym} 300 -200 0 0 {name=N3 model=pmos_rvt nfin=40}
T {main drive, sets fmax at ss with wire loads} 340 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -230 0 0 {name=l15 lab=on}
C {lab_pin.sym} 280 -200 0 0 {name=l16 lab=in}
C {lab_pin.sym} 320 -170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l18 lab=vdd}
C {asap7_nfet.sym} 300 -100 0 0 {name=N4 model=nmos_rvt nfin=40}
T {main drive, sets fmax at ss with wire loads} 340 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -130 0 0 {name=l19 lab=on}
C {lab_pin.sym} 280 -100 0 0 {name=l20 lab=in}
C {lab_pin.sym} 320 -70 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l22 lab=vss}
C {asap7_pfet.sym} 0 100 0 0 {name=N5 model=pmos_rvt nfin=14}
T {latch at 0.35x main, holds phases 45 deg apart} 40 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l23 lab=on}
C {lab_pin.sym} -20 100 0 0 {name=l24 lab=op}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l26 lab=vdd}
C {asap7_nfet.sym} 0 200 0 0 {name=N6 model=nmos_rvt nfin=14}
T {latch at 0.35x main, holds phases 45 deg apart} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=on}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=op}
C {lab_pin.sym} 20 230 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l30 lab=vss}
C {asap7_pfet.sym} 300 100 0 0 {name=N7 model=pmos_rvt nfin=14}
T {latch at 0.35x main, holds phases 45 deg apart} 340 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 0 {name=l31 lab=op}
C {lab_pin.sym} 280 100 0 0 {name=l32 lab=on}
C {lab_pin.sym} 320 130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l34 lab=vdd}
C {asap7_nfet.sym} 300 200 0 0 {name=N8 model=nmos_rvt nfin=14}
T {latch at 0.35x main, holds phases 45 deg apart} 340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 0 {name=l35 lab=op}
C {lab_pin.sym} 280 200 0 0 {name=l36 lab=on}
C {lab_pin.sym} 320 230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l38 lab=vss}
C {code_shown.sym} -400 200 0 0 {name=loads only_toplevel=false value="* wire loads
Cw_ip ip vss \{0.15f*cscale*wscale\}
Cw_in in vss \{0.15f*cscale*wscale\}
Cw_op op vss \{0.15f*cscale*wscale\}
Cw_on on vss \{0.15f*cscale*wscale\}
* diffusion loads
Cd_op op vss \{2.16f*cscale\}
Cd_on on vss \{2.16f*cscale\}"}
