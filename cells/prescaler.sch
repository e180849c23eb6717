v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first flip-flop, q1b = nand(q2b, q3b)} 0 -120 0 0 0.3 0.3 {}
T {wide: y falls before the output stack conducts} 270 950 0 0 0.3 0.3 {}
T {wide: fast evaluate} 270 1110 0 0 0.3 0.3 {}
T {narrow: small q dip at the clock edge} 790 150 0 0 0.3 0.3 {}
T {narrow, clock device at vss: small q dip} 790 310 0 0 0.3 0.3 {}
T {second flip-flop, q2 = not q1b} 1040 -120 0 0 0.3 0.3 {}
T {wide: y falls before the output stack conducts} 1310 630 0 0 0.3 0.3 {}
T {wide: fast evaluate} 1310 790 0 0 0.3 0.3 {}
T {narrow: small q dip at the clock edge} 1310 1110 0 0 0.3 0.3 {}
T {narrow, clock device at vss: small q dip} 1830 -10 0 0 0.3 0.3 {}
T {modulus flip-flop, q3b = nand(q2, mc)} 2080 -120 0 0 0.3 0.3 {}
T {wide: y falls before the output stack conducts} 2350 950 0 0 0.3 0.3 {}
T {wide: fast evaluate} 2350 1110 0 0 0.3 0.3 {}
T {narrow: small q dip at the clock edge} 2870 150 0 0 0.3 0.3 {}
T {narrow, clock device at vss: small q dip} 2870 310 0 0 0.3 0.3 {}
T {loop inverter and output buffer} 3120 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 0 {name=MP1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 100 0 0 0 {name=l1 lab=q2b}
C {lab_pin.sym} 140 30 0 1 {name=l2 lab=f1_u}
C {lab_pin.sym} 140 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 160 0 0 {name=MP2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 100 160 0 0 {name=l6 lab=q3b}
C {lab_pin.sym} 140 190 0 1 {name=l7 lab=f1_u}
C {lab_pin.sym} 140 130 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 140 160 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 320 0 0 {name=MP3 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 100 320 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 140 350 0 1 {name=l12 lab=f1_x}
C {lab_pin.sym} 140 290 0 1 {name=l13 lab=f1_u}
C {lab_pin.sym} 140 320 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 480 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 100 480 0 0 {name=l16 lab=q2b}
C {lab_pin.sym} 140 450 0 1 {name=l17 lab=f1_x}
C {lab_pin.sym} 140 510 0 1 {name=l18 lab=f1_k0}
C {lab_pin.sym} 140 480 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 640 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 100 640 0 0 {name=l21 lab=q3b}
C {lab_pin.sym} 140 610 0 1 {name=l22 lab=f1_k0}
C {lab_pin.sym} 140 670 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 140 640 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 800 0 0 {name=MP4 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0}
C {lab_pin.sym} 100 800 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 140 830 0 1 {name=l27 lab=f1_y}
C {lab_pin.sym} 140 770 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 140 800 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 960 0 0 {name=MN3 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0}
C {lab_pin.sym} 100 960 0 0 {name=l31 lab=f1_x}
C {lab_pin.sym} 140 930 0 1 {name=l32 lab=f1_y}
C {lab_pin.sym} 140 990 0 1 {name=l33 lab=f1_w}
C {lab_pin.sym} 140 960 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 1120 0 0 {name=MN4 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0}
C {lab_pin.sym} 100 1120 0 0 {name=l36 lab=clk}
C {lab_pin.sym} 140 1090 0 1 {name=l37 lab=f1_w}
C {lab_pin.sym} 140 1150 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 140 1120 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MP5 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 0 0 0 {name=l41 lab=f1_y}
C {lab_pin.sym} 660 30 0 1 {name=l42 lab=q1b}
C {lab_pin.sym} 660 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 160 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 160 0 0 {name=l46 lab=f1_y}
C {lab_pin.sym} 660 130 0 1 {name=l47 lab=q1b}
C {lab_pin.sym} 660 190 0 1 {name=l48 lab=f1_z}
C {lab_pin.sym} 660 160 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 320 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 320 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 660 290 0 1 {name=l52 lab=f1_z}
C {lab_pin.sym} 660 350 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 660 320 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MP6 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 0 0 0 {name=l56 lab=q1b}
C {lab_pin.sym} 1180 30 0 1 {name=l57 lab=f2_u}
C {lab_pin.sym} 1180 -30 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 160 0 0 {name=MP7 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 160 0 0 {name=l61 lab=clk}
C {lab_pin.sym} 1180 190 0 1 {name=l62 lab=f2_x}
C {lab_pin.sym} 1180 130 0 1 {name=l63 lab=f2_u}
C {lab_pin.sym} 1180 160 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 320 0 0 {name=MN7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 320 0 0 {name=l66 lab=q1b}
C {lab_pin.sym} 1180 290 0 1 {name=l67 lab=f2_x}
C {lab_pin.sym} 1180 350 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1180 320 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 480 0 0 {name=MP8 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 480 0 0 {name=l71 lab=clk}
C {lab_pin.sym} 1180 510 0 1 {name=l72 lab=f2_y}
C {lab_pin.sym} 1180 450 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 480 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 640 0 0 {name=MN8 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 640 0 0 {name=l76 lab=f2_x}
C {lab_pin.sym} 1180 610 0 1 {name=l77 lab=f2_y}
C {lab_pin.sym} 1180 670 0 1 {name=l78 lab=f2_w}
C {lab_pin.sym} 1180 640 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 800 0 0 {name=MN9 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 800 0 0 {name=l81 lab=clk}
C {lab_pin.sym} 1180 770 0 1 {name=l82 lab=f2_w}
C {lab_pin.sym} 1180 830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1180 800 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 960 0 0 {name=MP9 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 960 0 0 {name=l86 lab=f2_y}
C {lab_pin.sym} 1180 990 0 1 {name=l87 lab=q2}
C {lab_pin.sym} 1180 930 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1180 960 0 1 {name=l89 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1120 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 1120 0 0 {name=l91 lab=f2_y}
C {lab_pin.sym} 1180 1090 0 1 {name=l92 lab=q2}
C {lab_pin.sym} 1180 1150 0 1 {name=l93 lab=f2_z}
C {lab_pin.sym} 1180 1120 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1660 0 0 0 {name=l96 lab=clk}
C {lab_pin.sym} 1700 -30 0 1 {name=l97 lab=f2_z}
C {lab_pin.sym} 1700 30 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MP10 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 0 0 0 {name=l101 lab=q2}
C {lab_pin.sym} 2220 30 0 1 {name=l102 lab=f3_u}
C {lab_pin.sym} 2220 -30 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2220 0 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 160 0 0 {name=MP11 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 160 0 0 {name=l106 lab=mc}
C {lab_pin.sym} 2220 190 0 1 {name=l107 lab=f3_u}
C {lab_pin.sym} 2220 130 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 2220 160 0 1 {name=l109 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 320 0 0 {name=MP12 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 320 0 0 {name=l111 lab=clk}
C {lab_pin.sym} 2220 350 0 1 {name=l112 lab=f3_x}
C {lab_pin.sym} 2220 290 0 1 {name=l113 lab=f3_u}
C {lab_pin.sym} 2220 320 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 480 0 0 {name=MN12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 480 0 0 {name=l116 lab=q2}
C {lab_pin.sym} 2220 450 0 1 {name=l117 lab=f3_x}
C {lab_pin.sym} 2220 510 0 1 {name=l118 lab=f3_k0}
C {lab_pin.sym} 2220 480 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 640 0 0 {name=MN13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 640 0 0 {name=l121 lab=mc}
C {lab_pin.sym} 2220 610 0 1 {name=l122 lab=f3_k0}
C {lab_pin.sym} 2220 670 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2220 640 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=MP13 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 800 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 2220 830 0 1 {name=l127 lab=f3_y}
C {lab_pin.sym} 2220 770 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 2220 800 0 1 {name=l129 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 960 0 0 {name=MN14 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 960 0 0 {name=l131 lab=f3_x}
C {lab_pin.sym} 2220 930 0 1 {name=l132 lab=f3_y}
C {lab_pin.sym} 2220 990 0 1 {name=l133 lab=f3_w}
C {lab_pin.sym} 2220 960 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1120 0 0 {name=MN15 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 1120 0 0 {name=l136 lab=clk}
C {lab_pin.sym} 2220 1090 0 1 {name=l137 lab=f3_w}
C {lab_pin.sym} 2220 1150 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2220 1120 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 0 0 0 {name=MP14 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2700 0 0 0 {name=l141 lab=f3_y}
C {lab_pin.sym} 2740 30 0 1 {name=l142 lab=q3b}
C {lab_pin.sym} 2740 -30 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2740 0 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2720 160 0 0 {name=MN16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2700 160 0 0 {name=l146 lab=f3_y}
C {lab_pin.sym} 2740 130 0 1 {name=l147 lab=q3b}
C {lab_pin.sym} 2740 190 0 1 {name=l148 lab=f3_z}
C {lab_pin.sym} 2740 160 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2720 320 0 0 {name=MN17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2700 320 0 0 {name=l151 lab=clk}
C {lab_pin.sym} 2740 290 0 1 {name=l152 lab=f3_z}
C {lab_pin.sym} 2740 350 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 2740 320 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3240 0 0 0 {name=MP15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 0 0 0 {name=l156 lab=q2}
C {lab_pin.sym} 3260 30 0 1 {name=l157 lab=q2b}
C {lab_pin.sym} 3260 -30 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 3260 0 0 1 {name=l159 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3240 160 0 0 {name=MN18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 160 0 0 {name=l161 lab=q2}
C {lab_pin.sym} 3260 130 0 1 {name=l162 lab=q2b}
C {lab_pin.sym} 3260 190 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 3260 160 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3240 320 0 0 {name=MP16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 320 0 0 {name=l166 lab=q2b}
C {lab_pin.sym} 3260 350 0 1 {name=l167 lab=ob}
C {lab_pin.sym} 3260 290 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 3260 320 0 1 {name=l169 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3240 480 0 0 {name=MN19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 480 0 0 {name=l171 lab=q2b}
C {lab_pin.sym} 3260 450 0 1 {name=l172 lab=ob}
C {lab_pin.sym} 3260 510 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 3260 480 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3240 640 0 0 {name=MP17 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 640 0 0 {name=l176 lab=ob}
C {lab_pin.sym} 3260 670 0 1 {name=l177 lab=out}
C {lab_pin.sym} 3260 610 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 3260 640 0 1 {name=l179 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3240 800 0 0 {name=MN20 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 800 0 0 {name=l181 lab=ob}
C {lab_pin.sym} 3260 770 0 1 {name=l182 lab=out}
C {lab_pin.sym} 3260 830 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3260 800 0 1 {name=l184 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 40 0 0 {name=p2 lab=mc}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
