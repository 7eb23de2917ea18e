v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {js_hold_cap} 0 -200 0 0 0.4 0.4 {}
T {W 14.1 L 14.1: about 400 fF. The follower gate against the hold node must stay a
small share of it, because the charge that the settling follower output pushes through
it after the switch opens is held. 200 fF gave a 7 % step overshoot.} 40 -20 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=HOLD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=14.1 L=14.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=HOLD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSSA}
