v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=HOLD dir=inout}
B 5 -42.5 27.5 -37.5 32.5 {name=VSSA dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 40 -55 0 0 0.2 0.2 {}
T {HOLD} -35 -35 0 0 0.15 0.15 {}
T {VSSA} -35 25 0 0 0.15 0.15 {}
