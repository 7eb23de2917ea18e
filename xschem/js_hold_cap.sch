v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {js_hold_cap} 0 -200 0 0 0.4 0.4 {}
T {W 10 L 10: 201 fF at 2.0 fF/um2, 240 fF with the buffer gate and wiring} 40 -20 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=HOLD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=HOLD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSSA}
