v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=28.75 L=28.75 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_c1_top lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l_c1_bottom lab=vss}
T {c1 3.34 pF, 2 units} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=R2 W=1.41 L=16.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 0 {name=l_r2_p lab=in}
C {lab_pin.sym} 240 30 0 0 {name=l_r2_m lab=zero}
C {lab_pin.sym} 220 0 0 0 {name=l_r2_b lab=vss}
T {r2 3.99 kohm} 280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C2 model=cap_mim_m3_1 W=29.85 L=29.85 MF=31 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l_c2_top lab=zero}
C {lab_pin.sym} 480 30 0 0 {name=l_c2_bottom lab=vss}
T {c2 55.8 pF, 31 units of the largest mim square} 520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R3 W=1.41 L=70.57 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l_r3_p lab=in}
C {lab_pin.sym} 720 30 0 0 {name=l_r3_m lab=vctrl}
C {lab_pin.sym} 700 0 0 0 {name=l_r3_b lab=vss}
T {r3 16.53 kohm} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C3 model=cap_mim_m3_1 W=18.92 L=18.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l_c3_top lab=vctrl}
C {lab_pin.sym} 960 30 0 0 {name=l_c3_bottom lab=vss}
T {c3 0.727 pF, ring port and wire add 30 fF} 1000 40 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in}
C {opin.sym} -100 -200 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -100 -160 0 0 {name=p3 lab=vss}
