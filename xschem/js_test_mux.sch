v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {js_test_mux} 0 -300 0 0 0.4 0.4 {}
T {W 60 nf 12 L 0.15: R_on two thirds of the switch, since mux and switch add in tau1} 0 -150 0 0 0.2 0.2 {}
T {W 5 L 0.15: nearly off at the 0.4 V level, mostly junction load} 0 150 0 0 0.2 0.2 {}
T {Select inverter only drives 60 fF of gates} 600 -150 0 0 0.2 0.2 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=IN0}
C {iopin.sym} -200 -210 0 0 {name=p2 lab=IN1}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=SEL}
C {iopin.sym} -200 -150 0 0 {name=p4 lab=OUT}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -200 -90 0 0 {name=p6 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MN0 W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=IN0}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=SELB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MP0 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=IN0}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MN1 W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l9 lab=IN1}
C {lab_pin.sym} 280 -60 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 320 -60 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 0 {name=MP1 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l13 lab=IN1}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=SELB}
C {lab_pin.sym} 320 90 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 320 60 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 580 -60 0 0 {name=l18 lab=SEL}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=SELB}
C {lab_pin.sym} 620 -60 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=SELB}
C {lab_pin.sym} 580 60 0 0 {name=l22 lab=SEL}
C {lab_pin.sym} 620 90 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 620 60 0 1 {name=l24 lab=VSSA}
