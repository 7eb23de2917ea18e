v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 0 60 60 {}
B 5 -62.5 17.5 -57.5 22.5 {name=IN dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=OUT dir=inout}
T {IN} -55 15 0 0 0.15 0.15 {}
T {OUT} -55 35 0 0 0.15 0.15 {}
T {@symname} -50 -20 0 0 0.2 0.2 {}
T {@name} 60 -20 0 0 0.2 0.2 {}
T {typed out by xschem/symbol.tcl} -50 -40 0 0 0.1 0.1 {hide=true}
