v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {js_edge_driver} 0 -300 0 0 0.4 0.4 {}
T {Stages taper by 2.5 from a 0.5 um nfet and a 1.25 um pfet} 0 -250 0 0 0.2 0.2 {}
T {MN4 W 4 nf 2: the slice from V_th to twice the full-drive R_on lies at 1.18 to 1.39 V
at ss_hot, the worse slow corner. The target is 25 ps there, where sinc costs under 2 %
at 2 GHz with room for the drawn gate line. W 4 takes the W 40 switch through it in 15 ps
at ss_hot and 12 ps at tt. W 3 cost 1 % and W 2 cost 4 % of the ss_hot bandwidth.
Gate RC about 1 ps (2 um fingers). W 6 nf 2 lands in an ff model bin that ngspice refuses.} 600 130 0 0 0.2 0.2 {}
T {MP4 W 19.5 nf 4: last step of the 2.5 taper, fast gate rise, gate RC about 4 ps} 600 -150 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -160 -170 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=1.25 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=N1}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=N1}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2 W=3.1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 180 -60 0 0 {name=l10 lab=N1}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=N2}
C {lab_pin.sym} 220 -60 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN2 W=1.25 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=N2}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 220 60 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP3 W=7.8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 380 -60 0 0 {name=l18 lab=N2}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=N3}
C {lab_pin.sym} 420 -60 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN3 W=3.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=N3}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=N2}
C {lab_pin.sym} 420 90 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 420 60 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP4 W=19.5 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 580 -60 0 0 {name=l26 lab=N3}
C {lab_pin.sym} 620 -30 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 620 -60 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN4 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 580 60 0 0 {name=l30 lab=N3}
C {lab_pin.sym} 620 90 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 620 60 0 1 {name=l32 lab=VSSA}
