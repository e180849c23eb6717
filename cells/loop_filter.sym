v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=vctrl dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -35 -6 0 0 0.2 0.2 {}
T {vctrl} 35 -6 0 1 0.2 0.2 {}
T {vss} 5 25 0 0 0.2 0.2 {}
T {@symname} -35 -60 0 0 0.2 0.2 {}
T {@name} -35 45 0 0 0.2 0.2 {}
