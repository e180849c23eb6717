v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ref dir=in}
T {ref} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=fb dir=in}
T {fb} -55 -46 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
T {en} -55 -6 0 0 0.2 0.2 {}
L 4 80 -80 60 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=up dir=out}
T {up} 55 -86 0 1 0.2 0.2 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=upb dir=out}
T {upb} 55 -46 0 1 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=dn dir=out}
T {dn} 55 -6 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=dnb dir=out}
T {dnb} 55 34 0 1 0.2 0.2 {}
L 4 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=pe dir=out}
T {pe} 55 74 0 1 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
T {vdd} -55 34 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
T {vss} -55 74 0 0 0.2 0.2 {}
T {@symname} 0 -135 0 0 0.3 0.3 {hcenter=true}
T {@name} 65 -130 0 0 0.2 0.2 {}
