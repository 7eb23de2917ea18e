v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {js_attenuator_pair} 0 -300 0 0 0.4 0.4 {}
T {Rail and tester attenuators, drawn as one common-centroid array with a
ring of dummy units whose plates are both on VSSA} 0 -120 0 0 0.2 0.2 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=INA}
C {iopin.sym} -200 -210 0 0 {name=p2 lab=DIVA}
C {iopin.sym} -200 -180 0 0 {name=p3 lab=INB}
C {iopin.sym} -200 -150 0 0 {name=p4 lab=DIVB}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VBIAS}
C {iopin.sym} -200 -90 0 0 {name=p6 lab=VSSA}
C {xschem/js_attenuator.sym} 0 0 0 0 {name=xrail}
C {lab_pin.sym} -60 20 0 0 {name=l1 lab=INA}
C {lab_pin.sym} -60 40 0 0 {name=l2 lab=DIVA}
C {lab_pin.sym} -60 60 0 0 {name=l3 lab=VBIAS}
C {lab_pin.sym} -60 80 0 0 {name=l4 lab=VSSA}
C {xschem/js_attenuator.sym} 400 0 0 0 {name=xtest}
C {lab_pin.sym} 340 20 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 340 40 0 0 {name=l6 lab=DIVB}
C {lab_pin.sym} 340 60 0 0 {name=l7 lab=VBIAS}
C {lab_pin.sym} 340 80 0 0 {name=l8 lab=VSSA}
