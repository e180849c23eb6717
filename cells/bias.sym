v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
L 4 -100 -40 -80 -40 {}
T {en} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=fast dir=in}
L 4 -100 0 -80 0 {}
T {fast} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ib_cp dir=out}
L 4 80 -40 100 -40 {}
T {ib_cp} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=ib_ring dir=out}
L 4 80 0 100 0 {}
T {ib_ring} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vmid dir=out}
L 4 80 40 100 40 {}
T {vmid} 75 34 0 1 0.15 0.15 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 4 0 -110 0 -90 {}
T {vdd} 5 -85 0 0 0.15 0.15 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
L 4 0 90 0 110 {}
T {vss} 5 70 0 0 0.15 0.15 {}
T {@symname} -30 -20 0 0 0.2 0.2 {}
T {@name} -30 0 0 0 0.2 0.2 {}
