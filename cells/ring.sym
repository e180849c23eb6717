v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -280 130 -280 {}
L 4 -130 280 130 280 {}
L 4 -130 -280 -130 280 {}
L 4 130 -280 130 280 {}
T {@symname} -20 -300 0 0 0.3 0.3 {}
T {@name} 135 -300 0 0 0.2 0.2 {}
B 5 -152.5 -242.5 -147.5 -237.5 {name=vctrl dir=in}
L 4 -150 -240 -130 -240 {}
T {vctrl} -125 -244 0 0 0.2 0.2 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=band0 dir=in}
L 4 -150 -180 -130 -180 {}
T {band0} -125 -184 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=band1 dir=in}
L 4 -150 -120 -130 -120 {}
T {band1} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=band2 dir=in}
L 4 -150 -60 -130 -60 {}
T {band2} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=band3 dir=in}
L 4 -150 0 -130 0 {}
T {band3} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=ib_ring dir=inout}
L 4 -150 60 -130 60 {}
T {ib_ring} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=en dir=in}
L 4 -150 120 -130 120 {}
T {en} -125 116 0 0 0.2 0.2 {}
B 5 147.5 -242.5 152.5 -237.5 {name=ph0 dir=out}
L 4 130 -240 150 -240 {}
T {ph0} 125 -244 0 1 0.2 0.2 {}
B 5 147.5 -192.5 152.5 -187.5 {name=ph1 dir=out}
L 4 130 -190 150 -190 {}
T {ph1} 125 -194 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=ph2 dir=out}
L 4 130 -140 150 -140 {}
T {ph2} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=ph3 dir=out}
L 4 130 -90 150 -90 {}
T {ph3} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=ph4 dir=out}
L 4 130 -40 150 -40 {}
T {ph4} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=ph5 dir=out}
L 4 130 10 150 10 {}
T {ph5} 125 6 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=ph6 dir=out}
L 4 130 60 150 60 {}
T {ph6} 125 56 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=ph7 dir=out}
L 4 130 110 150 110 {}
T {ph7} 125 106 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=vdd dir=inout}
L 4 130 160 150 160 {}
T {vdd} 125 156 0 1 0.2 0.2 {}
B 5 147.5 207.5 152.5 212.5 {name=vss dir=inout}
L 4 130 210 150 210 {}
T {vss} 125 206 0 1 0.2 0.2 {}
