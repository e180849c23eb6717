v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 4 -90 0 -70 0 {}
L 4 70 -10 90 -10 {}
L 4 70 10 90 10 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=in dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=out dir=out}
B 5 87.5 7.5 92.5 12.5 {name=tap dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -64 -6 0 0 0.15 0.15 {}
T {out} 64 -16 0 1 0.15 0.15 {}
T {tap} 64 4 0 1 0.15 0.15 {}
T {vdd} 4 -38 0 0 0.15 0.15 {}
T {vss} 4 24 0 0 0.15 0.15 {}
T {@symname} -40 -24 0 0 0.2 0.2 {}
T {@name} 75 -55 0 0 0.2 0.2 {}
