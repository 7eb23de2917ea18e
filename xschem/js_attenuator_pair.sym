v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 0 60 140 {}
B 5 -62.5 17.5 -57.5 22.5 {name=INA dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=DIVA dir=inout}
B 5 -62.5 57.5 -57.5 62.5 {name=INB dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=DIVB dir=inout}
B 5 -62.5 97.5 -57.5 102.5 {name=VBIAS dir=inout}
B 5 -62.5 117.5 -57.5 122.5 {name=VSSA dir=inout}
T {INA} -55 15 0 0 0.15 0.15 {}
T {DIVA} -55 35 0 0 0.15 0.15 {}
T {INB} -55 55 0 0 0.15 0.15 {}
T {DIVB} -55 75 0 0 0.15 0.15 {}
T {VBIAS} -55 95 0 0 0.15 0.15 {}
T {VSSA} -55 115 0 0 0.15 0.15 {}
T {@symname} -50 -20 0 0 0.2 0.2 {}
T {@name} 60 -20 0 0 0.2 0.2 {}
T {typed out by xschem/symbol.tcl} -50 -40 0 0 0.1 0.1 {hide=true}
