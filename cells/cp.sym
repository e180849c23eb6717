v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -130 130 -130 {}
L 4 -130 130 130 130 {}
L 4 -130 -130 -130 130 {}
L 4 130 -130 130 130 {}
T {@symname} -20 -150 0 0 0.3 0.3 {}
T {@name} 135 -150 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=up dir=in}
L 4 -150 -120 -130 -120 {}
T {up} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=upb dir=in}
L 4 -150 -90 -130 -90 {}
T {upb} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=dn dir=in}
L 4 -150 -60 -130 -60 {}
T {dn} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=dnb dir=in}
L 4 -150 -30 -130 -30 {}
T {dnb} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=en dir=in}
L 4 -150 0 -130 0 {}
T {en} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=preset dir=in}
L 4 -150 30 -130 30 {}
T {preset} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=vmid dir=inout}
L 4 -150 60 -130 60 {}
T {vmid} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=ib_cp dir=inout}
L 4 -150 90 -130 90 {}
T {ib_cp} -125 86 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=out dir=inout}
L 4 130 0 150 0 {}
T {out} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=vdd dir=inout}
L 4 130 -100 150 -100 {}
T {vdd} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=vss dir=inout}
L 4 130 100 150 100 {}
T {vss} 125 96 0 1 0.2 0.2 {}
