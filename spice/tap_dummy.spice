* load on taps 1 to 7, the prescaler's clock input device for device

.subckt tap_dummy in vdd vss
* drain and source tied to the rail that each source reaches in the prescaler, so the gate sees the same channel and overlaps but not the drains' swing
* one instance with m=3 for the like devices of the three flip-flops, to save cpu
xmp1 vdd in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=3
xmp2 vdd in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 m=3
xmn1 vss in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 m=3
xmn2 vss in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=3
.ends tap_dummy
