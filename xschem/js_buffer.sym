v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=HOLD dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VREF dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=OUTS dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=OUTR dir=out}
B 5 77.5 37.5 82.5 42.5 {name=HOLD_OUT dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDA dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSSA dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 80 -115 0 0 0.2 0.2 {}
T {HOLD} -75 -85 0 0 0.15 0.15 {}
T {VREF} -75 -45 0 0 0.15 0.15 {}
T {IBIAS} -75 35 0 0 0.15 0.15 {}
T {OUTS} 75 -85 0 1 0.15 0.15 {}
T {OUTR} 75 -45 0 1 0.15 0.15 {}
T {HOLD_OUT} 75 35 0 1 0.15 0.15 {}
T {VDDA} -10 -95 0 0 0.15 0.15 {}
T {VSSA} -10 85 0 0 0.15 0.15 {}
