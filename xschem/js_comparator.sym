v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=INP dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=INN dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=CLK dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDA dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSSA dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 60 -75 0 0 0.2 0.2 {}
T {INP} -55 -45 0 0 0.15 0.15 {}
T {INN} -55 -25 0 0 0.15 0.15 {}
T {CLK} -55 35 0 0 0.15 0.15 {}
T {OUT} 30 -5 0 0 0.15 0.15 {}
T {VDDA} 5 -55 0 0 0.15 0.15 {}
T {VSSA} 5 45 0 0 0.15 0.15 {}
