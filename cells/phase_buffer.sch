v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.15 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 L=0.15 W=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.03867 nrs=0.03867 sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=first}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=first}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=vss}
T {wide for delay matching, the nfet
has about 0.5 V overdrive at the
ring swing} -40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 0 {name=M3 L=0.15 W=9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=M4 L=0.15 W=5.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.508 as=1.508 pd=10.98 ps=10.98 nrd=0.05577 nrs=0.05577 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -60 0 0 {name=l9 lab=first}
C {lab_pin.sym} 260 -90 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 260 -60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 260 -30 0 1 {name=l12 lab=second}
C {lab_pin.sym} 220 60 0 0 {name=l13 lab=first}
C {lab_pin.sym} 260 30 0 1 {name=l14 lab=second}
C {lab_pin.sym} 260 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 260 90 0 1 {name=l16 lab=vss}
T {wide for delay matching too} 200 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -60 0 0 {name=M5 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=M6 L=0.15 W=5.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.05273 nrs=0.05273 sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 -60 0 0 {name=l17 lab=second}
C {lab_pin.sym} 500 -90 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 500 -60 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 500 -30 0 1 {name=l20 lab=third}
C {lab_pin.sym} 460 60 0 0 {name=l21 lab=second}
C {lab_pin.sym} 500 30 0 1 {name=l22 lab=third}
C {lab_pin.sym} 500 60 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 500 90 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 -60 0 0 {name=M7 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 720 60 0 0 {name=M8 L=0.15 W=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.03867 nrs=0.03867 sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 -60 0 0 {name=l25 lab=third}
C {lab_pin.sym} 740 -90 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 740 -60 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 740 -30 0 1 {name=l28 lab=out}
C {lab_pin.sym} 700 60 0 0 {name=l29 lab=third}
C {lab_pin.sym} 740 30 0 1 {name=l30 lab=out}
C {lab_pin.sym} 740 60 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 740 90 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 -60 0 0 {name=M9 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 960 60 0 0 {name=M10 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 -60 0 0 {name=l33 lab=third}
C {lab_pin.sym} 980 -90 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 980 -60 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 980 -30 0 1 {name=l36 lab=tap}
C {lab_pin.sym} 940 60 0 0 {name=l37 lab=third}
C {lab_pin.sym} 980 30 0 1 {name=l38 lab=tap}
C {lab_pin.sym} 980 60 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 980 90 0 1 {name=l40 lab=vss}
T {prescaler clock or dummy,
from third to spare out} 920 130 0 0 0.2 0.2 {}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=in}
C {opin.sym} -100 -240 0 0 {name=p2 lab=out}
C {opin.sym} -100 -200 0 0 {name=p3 lab=tap}
C {iopin.sym} -100 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 -120 0 0 {name=p5 lab=vss}
