v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {js_buffer} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=HOLD}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=VREF}
C {opin.sym} -300 -300 0 0 {name=p3 lab=OUTS}
C {opin.sym} -300 -260 0 0 {name=p4 lab=OUTR}
C {opin.sym} -300 -220 0 0 {name=p5 lab=HOLD_OUT}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=IBIAS}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -400 -140 0 0 {name=p8 lab=VSSA}

T {Bias reference} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 model=pfet_01v8 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {W 8 nf 2 L 0.5: 20 uA, 4 um fingers as in the follower sources} -60 50 0 0 0.2 0.2 {}

T {Gate line filter} 240 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 0 0 0 {name=R1 L=90 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=FILTER1}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 0 0 0 {name=R2 L=90 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l8 lab=FILTER1}
C {lab_pin.sym} 400 30 0 0 {name=l9 lab=FILTER2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 0 0 0 {name=R3 L=90 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=FILTER2}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=FILTER3}
C {lab_pin.sym} 480 0 0 0 {name=l13 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 0 0 0 {name=R4 L=90 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l14 lab=FILTER3}
C {lab_pin.sym} 600 30 0 0 {name=l15 lab=PGATE}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=VSSA}
T {4 x L 90: about 2 Mohm, corner 23 kHz at tt with C1 and the gates} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l17 lab=PGATE}
C {lab_pin.sym} 700 30 0 0 {name=l18 lab=VDDA}
T {W 25 L 25: 1.25 pF, bottom plate on VDDA} 660 80 0 0 0.2 0.2 {}

T {Follower sources} 840 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M2 model=pfet_01v8 W=60 L=0.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 880 0 0 0 {name=l20 lab=PGATE}
C {lab_pin.sym} 920 30 0 0 {name=l21 lab=OUTS}
C {lab_pin.sym} 920 0 0 0 {name=l22 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M3 model=pfet_01v8 W=60 L=0.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 1080 0 0 0 {name=l24 lab=PGATE}
C {lab_pin.sym} 1120 30 0 0 {name=l25 lab=OUTR}
C {lab_pin.sym} 1120 0 0 0 {name=l26 lab=VDDA}
T {W 60 nf 15 L 0.5: 1:7.5 mirror, 150 uA at 0.16 V overdrive, 0.32 V headroom
at ss_cold. Half the area of a W 120 L 1 source, so less drain load on OUTS.
Gate RC about 2 ps (4 um fingers).} 840 50 0 0 0.2 0.2 {}

T {Follower pair} 840 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=M4 model=pfet_01v8_lvt W=40 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l27 lab=OUTS}
C {lab_pin.sym} 880 300 0 0 {name=l28 lab=HOLD}
C {lab_pin.sym} 920 330 0 0 {name=l29 lab=VSSA}
C {lab_pin.sym} 920 300 0 0 {name=l30 lab=OUTS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 300 0 0 {name=M5 model=pfet_01v8_lvt W=40 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l31 lab=OUTR}
C {lab_pin.sym} 1080 300 0 0 {name=l32 lab=VREF}
C {lab_pin.sym} 1120 330 0 0 {name=l33 lab=VSSA}
C {lab_pin.sym} 1120 300 0 0 {name=l34 lab=OUTR}
T {W 40 nf 8 L 0.35 lvt: body on source in its own n-well. OUTS lags the hold node,
and after the switch opens it pushes charge through Cgs onto the held sample. Minimum L
gives the least Cgs for the gm, and 150 uA speeds OUTS, so the step overshoot stays near
1 %. Gate RC about 2 ps (5 um fingers).} 840 350 0 0 0.2 0.2 {}

T {Sink bias} 1340 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M6 model=pfet_01v8 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 1380 0 0 0 {name=l36 lab=PGATE}
C {lab_pin.sym} 1420 30 0 0 {name=l37 lab=NBIAS}
C {lab_pin.sym} 1420 0 0 0 {name=l38 lab=VDDA}
T {W 4 L 0.5: 10 uA, one finger of the reference} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M7 model=nfet_01v8 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l39 lab=NBIAS}
C {lab_pin.sym} 1380 300 0 0 {name=l40 lab=NBIAS}
C {lab_pin.sym} 1420 330 0 0 {name=l41 lab=VSSA}
C {lab_pin.sym} 1420 300 0 0 {name=l42 lab=VSSA}
T {W 2 L 1: diode, one sixth of the sink} 1340 350 0 0 0.2 0.2 {}

T {Output stage} 1640 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=M8 model=nfet_01v8_lvt W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 1680 0 0 0 {name=l44 lab=OUTS}
C {lab_pin.sym} 1720 30 0 0 {name=l45 lab=HOLD_OUT}
C {lab_pin.sym} 1720 0 0 0 {name=l46 lab=VSSA}
T {W 20 L 0.15 lvt: gm 1.35 mS into 1 pF, settles in 2.4 ns} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M9 model=nfet_01v8 W=12 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l47 lab=HOLD_OUT}
C {lab_pin.sym} 1680 300 0 0 {name=l48 lab=NBIAS}
C {lab_pin.sym} 1720 330 0 0 {name=l49 lab=VSSA}
C {lab_pin.sym} 1720 300 0 0 {name=l50 lab=VSSA}
T {W 12 L 1: 65 uA sink} 1640 350 0 0 0.2 0.2 {}
