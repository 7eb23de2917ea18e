v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {js_sampling_switch} 0 -200 0 0 0.4 0.4 {}
T {W 40 nf 16 L 0.15: R_on 33 ohm at tt and 57 ohm at ss_hot, source at 0.42 V.
Twice the first cut with twice the hold capacitor keeps tau1. 2.5 um fingers
keep the gate RC near 1 ps (17 ohm, 70 fF), well under the 12 ps slice.} 60 -20 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=OUT}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=GATE}
C {iopin.sym} -200 -10 0 0 {name=p4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=40
L=0.15
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
