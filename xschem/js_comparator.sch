v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {js_comparator} 0 -700 0 0 0.4 0.4 {}
T {StrongARM latch} 0 -600 0 0 0.3 0.3 {}
T {NAND SR latch and output driver} 2000 -600 0 0 0.3 0.3 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 -500 0 0 {name=p4 lab=OUT}
C {iopin.sym} -300 -460 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -300 -420 0 0 {name=p6 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 2 L 0.15: latch pull-up, matched to M6} 40 -460 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=OUTP}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=OUTM}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDDA}

C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 2 L 0.15: latch pull-up, matched to M5} 340 -460 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -430 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=OUTM}
C {lab_pin.sym} 320 -370 0 0 {name=l7 lab=OUTP}
C {lab_pin.sym} 320 -400 0 0 {name=l8 lab=VDDA}

C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 1 L 0.15: output reset} 640 -460 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -430 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 620 -370 0 0 {name=l11 lab=OUTM}
C {lab_pin.sym} 620 -400 0 0 {name=l12 lab=VDDA}

C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 1 L 0.15: output reset} 940 -460 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -430 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 880 -400 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 920 -370 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 920 -400 0 0 {name=l16 lab=VDDA}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 1 L 0.15: drain reset, clears the memory of the last decision} 1240 -460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -430 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 1220 -370 0 0 {name=l19 lab=DRAINM}
C {lab_pin.sym} 1220 -400 0 0 {name=l20 lab=VDDA}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 1 L 0.15: drain reset} 1540 -460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -430 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 1480 -400 0 0 {name=l22 lab=CLK}
C {lab_pin.sym} 1520 -370 0 0 {name=l23 lab=DRAINP}
C {lab_pin.sym} 1520 -400 0 0 {name=l24 lab=VDDA}

C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 2 L 0.15: latch pull-down, matched to M4} 40 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l25 lab=OUTM}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 20 -170 0 0 {name=l27 lab=DRAINM}
C {lab_pin.sym} 20 -200 0 0 {name=l28 lab=VSSA}

C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 2 L 0.15: latch pull-down, matched to M3} 340 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -230 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 280 -200 0 0 {name=l30 lab=OUTM}
C {lab_pin.sym} 320 -170 0 0 {name=l31 lab=DRAINP}
C {lab_pin.sym} 320 -200 0 0 {name=l32 lab=VSSA}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=16 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W 16 L 0.5 lvt: input pair, area for the pair offset budget. The follower
outputs sit at 0.63 V at ff_hot, where a standard-threshold pair decided
1 mV in 1.79 ns and the lvt pair in 0.76 ns.} 40 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l33 lab=DRAINM}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l36 lab=VSSA}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=16 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W 16 L 0.5: input pair, matched to M1} 340 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l37 lab=DRAINP}
C {lab_pin.sym} 280 0 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 320 30 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 320 0 0 0 {name=l40 lab=VSSA}

C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 2 L 0.15: clocked tail, narrow to limit the kickback onto the follower
outputs. W 1 took 1.89 ns for 0.1 mV at ff_hot.} 190 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 170 170 0 0 {name=l41 lab=TAIL}
C {lab_pin.sym} 130 200 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 170 230 0 0 {name=l43 lab=VSSA}
C {lab_pin.sym} 170 200 0 0 {name=l44 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 1 L 0.15: NAND pull-up} 2040 -460 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -430 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 1980 -400 0 0 {name=l46 lab=LATCHM}
C {lab_pin.sym} 2020 -370 0 0 {name=l47 lab=Q}
C {lab_pin.sym} 2020 -400 0 0 {name=l48 lab=VDDA}

C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 1 L 0.15: NAND pull-up} 2340 -460 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 -430 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 2280 -400 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 2320 -370 0 0 {name=l51 lab=Q}
C {lab_pin.sym} 2320 -400 0 0 {name=l52 lab=VDDA}

C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 1 L 0.15: NAND series pull-down, fed back from QB} 2040 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -230 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 1980 -200 0 0 {name=l54 lab=QB}
C {lab_pin.sym} 2020 -170 0 0 {name=l55 lab=STACKQ}
C {lab_pin.sym} 2020 -200 0 0 {name=l56 lab=VSSA}

C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 1 L 0.15: NAND pull-down next to VSSA} 2040 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l57 lab=STACKQ}
C {lab_pin.sym} 1980 0 0 0 {name=l58 lab=LATCHM}
C {lab_pin.sym} 2020 30 0 0 {name=l59 lab=VSSA}
C {lab_pin.sym} 2020 0 0 0 {name=l60 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 1 L 0.15: NAND pull-up} 2640 -460 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -430 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 2580 -400 0 0 {name=l62 lab=LATCHP}
C {lab_pin.sym} 2620 -370 0 0 {name=l63 lab=QB}
C {lab_pin.sym} 2620 -400 0 0 {name=l64 lab=VDDA}

C {sky130_fd_pr/pfet_01v8.sym} 2900 -400 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 1 L 0.15: NAND pull-up} 2940 -460 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 -430 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 2880 -400 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 2920 -370 0 0 {name=l67 lab=QB}
C {lab_pin.sym} 2920 -400 0 0 {name=l68 lab=VDDA}

C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 1 L 0.15: NAND series pull-down, fed back from Q} 2640 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -230 0 0 {name=l69 lab=QB}
C {lab_pin.sym} 2580 -200 0 0 {name=l70 lab=Q}
C {lab_pin.sym} 2620 -170 0 0 {name=l71 lab=STACKQB}
C {lab_pin.sym} 2620 -200 0 0 {name=l72 lab=VSSA}

C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 1 L 0.15: NAND pull-down next to VSSA, matched to M15} 2640 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -30 0 0 {name=l73 lab=STACKQB}
C {lab_pin.sym} 2580 0 0 0 {name=l74 lab=LATCHP}
C {lab_pin.sym} 2620 30 0 0 {name=l75 lab=VSSA}
C {lab_pin.sym} 2620 0 0 0 {name=l76 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 2 L 0.15: output driver, keeps the load off the SR latch} 3240 -460 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -430 0 0 {name=l77 lab=VDDA}
C {lab_pin.sym} 3180 -400 0 0 {name=l78 lab=QB}
C {lab_pin.sym} 3220 -370 0 0 {name=l79 lab=OUT}
C {lab_pin.sym} 3220 -400 0 0 {name=l80 lab=VDDA}

C {sky130_fd_pr/nfet_01v8.sym} 3200 -200 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 1 L 0.15: output driver} 3240 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -230 0 0 {name=l81 lab=OUT}
C {lab_pin.sym} 3180 -200 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 3220 -170 0 0 {name=l83 lab=VSSA}
C {lab_pin.sym} 3220 -200 0 0 {name=l84 lab=VSSA}

T {Buffer each latch output with two inverters so the SR latch state cannot load OUTM and OUTP unequally, which showed as 1 mV of hysteresis.} 2000 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 1 L 0.15: first buffer, light load on OUTM} 2040 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 170 0 0 {name=l85 lab=VDDA}
C {lab_pin.sym} 1980 200 0 0 {name=l86 lab=OUTM}
C {lab_pin.sym} 2020 230 0 0 {name=l87 lab=STAGEM}
C {lab_pin.sym} 2020 200 0 0 {name=l88 lab=VDDA}

C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 0.5 L 0.15: first buffer} 2040 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 370 0 0 {name=l89 lab=STAGEM}
C {lab_pin.sym} 1980 400 0 0 {name=l90 lab=OUTM}
C {lab_pin.sym} 2020 430 0 0 {name=l91 lab=VSSA}
C {lab_pin.sym} 2020 400 0 0 {name=l92 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 1 L 0.15: second buffer, drives the NAND} 2340 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 170 0 0 {name=l93 lab=VDDA}
C {lab_pin.sym} 2280 200 0 0 {name=l94 lab=STAGEM}
C {lab_pin.sym} 2320 230 0 0 {name=l95 lab=LATCHM}
C {lab_pin.sym} 2320 200 0 0 {name=l96 lab=VDDA}

C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 0.5 L 0.15: second buffer} 2340 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 370 0 0 {name=l97 lab=LATCHM}
C {lab_pin.sym} 2280 400 0 0 {name=l98 lab=STAGEM}
C {lab_pin.sym} 2320 430 0 0 {name=l99 lab=VSSA}
C {lab_pin.sym} 2320 400 0 0 {name=l100 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 1 L 0.15: first buffer, matched to M22} 2640 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 170 0 0 {name=l101 lab=VDDA}
C {lab_pin.sym} 2580 200 0 0 {name=l102 lab=OUTP}
C {lab_pin.sym} 2620 230 0 0 {name=l103 lab=STAGEP}
C {lab_pin.sym} 2620 200 0 0 {name=l104 lab=VDDA}

C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=M27 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 0.5 L 0.15: first buffer, matched to M23} 2640 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 370 0 0 {name=l105 lab=STAGEP}
C {lab_pin.sym} 2580 400 0 0 {name=l106 lab=OUTP}
C {lab_pin.sym} 2620 430 0 0 {name=l107 lab=VSSA}
C {lab_pin.sym} 2620 400 0 0 {name=l108 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 2900 200 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 1 L 0.15: second buffer} 2940 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 170 0 0 {name=l109 lab=VDDA}
C {lab_pin.sym} 2880 200 0 0 {name=l110 lab=STAGEP}
C {lab_pin.sym} 2920 230 0 0 {name=l111 lab=LATCHP}
C {lab_pin.sym} 2920 200 0 0 {name=l112 lab=VDDA}

C {sky130_fd_pr/nfet_01v8.sym} 2900 400 0 0 {name=M29 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 0.5 L 0.15: second buffer} 2940 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 370 0 0 {name=l113 lab=LATCHP}
C {lab_pin.sym} 2880 400 0 0 {name=l114 lab=STAGEP}
C {lab_pin.sym} 2920 430 0 0 {name=l115 lab=VSSA}
C {lab_pin.sym} 2920 400 0 0 {name=l116 lab=VSSA}

