v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {js_rail_input} 0 -300 0 0 0.4 0.4 {}
T {5 um wide and 4.85 um long, about 47 ohm at tt and within 40 to 60 ohm at every corner,
near the tester's 50 ohm source, which the rail path reproduces} 0 -120 0 0 0.2 0.2 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -210 0 0 {name=p2 lab=OUT}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=R1 W=5 L=4.85 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=OUT}
