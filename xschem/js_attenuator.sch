v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {js_attenuator} 0 -300 0 0 0.4 0.4 {}
T {C1 three 15.9 um units, about 1.5 pF, rail on the bottom plate. Sized with the
hold node, which must stay under a tenth of the island for the open-switch gain.} 0 -120 0 0 0.2 0.2 {}
T {C2 nine 14.6 um units, about 3.9 pF: loaded rail-to-hold ratio 4.00 at tt} 400 -120 0 0 0.2 0.2 {}
T {Four 177 um segments of res_high_po, about 0.7 Mohm, whose thermal noise ngspice models} 1400 -120 0 0 0.2 0.2 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -210 0 0 {name=p2 lab=DIV}
C {iopin.sym} -200 -180 0 0 {name=p3 lab=VBIAS}
C {iopin.sym} -200 -150 0 0 {name=p4 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C11 model=cap_mim_m3_1 W=15.9 L=15.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=la1 lab=DIV}
C {lab_pin.sym} 0 30 0 0 {name=lb1 lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C12 model=cap_mim_m3_1 W=15.9 L=15.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=la2 lab=DIV}
C {lab_pin.sym} 100 30 0 0 {name=lb2 lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C13 model=cap_mim_m3_1 W=15.9 L=15.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=la3 lab=DIV}
C {lab_pin.sym} 200 30 0 0 {name=lb3 lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C21 model=cap_mim_m3_1 W=14.6 L=14.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=lc1 lab=DIV}
C {lab_pin.sym} 400 30 0 0 {name=ld1 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C22 model=cap_mim_m3_1 W=14.6 L=14.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lc2 lab=DIV}
C {lab_pin.sym} 500 30 0 0 {name=ld2 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C23 model=cap_mim_m3_1 W=14.6 L=14.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=lc3 lab=DIV}
C {lab_pin.sym} 600 30 0 0 {name=ld3 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C24 model=cap_mim_m3_1 W=14.6 L=14.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=lc4 lab=DIV}
C {lab_pin.sym} 700 30 0 0 {name=ld4 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C25 model=cap_mim_m3_1 W=14.6 L=14.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=lc5 lab=DIV}
C {lab_pin.sym} 800 30 0 0 {name=ld5 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C26 model=cap_mim_m3_1 W=14.6 L=14.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=lc6 lab=DIV}
C {lab_pin.sym} 900 30 0 0 {name=ld6 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C27 model=cap_mim_m3_1 W=14.6 L=14.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=lc7 lab=DIV}
C {lab_pin.sym} 1000 30 0 0 {name=ld7 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C28 model=cap_mim_m3_1 W=14.6 L=14.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=lc8 lab=DIV}
C {lab_pin.sym} 1100 30 0 0 {name=ld8 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C29 model=cap_mim_m3_1 W=14.6 L=14.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=lc9 lab=DIV}
C {lab_pin.sym} 1200 30 0 0 {name=ld9 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 0 0 0 {name=R1 L=177 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=lp1 lab=DIV}
C {lab_pin.sym} 1400 30 0 0 {name=lm1 lab=MID1}
C {lab_pin.sym} 1380 0 0 0 {name=lr1 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=R2 L=177 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=lp2 lab=MID1}
C {lab_pin.sym} 1500 30 0 0 {name=lm2 lab=MID2}
C {lab_pin.sym} 1480 0 0 0 {name=lr2 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R3 L=177 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=lp3 lab=MID2}
C {lab_pin.sym} 1600 30 0 0 {name=lm3 lab=MID3}
C {lab_pin.sym} 1580 0 0 0 {name=lr3 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 0 0 0 {name=R4 L=177 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 0 {name=lp4 lab=MID3}
C {lab_pin.sym} 1700 30 0 0 {name=lm4 lab=VBIAS}
C {lab_pin.sym} 1680 0 0 0 {name=lr4 lab=VSSA}
