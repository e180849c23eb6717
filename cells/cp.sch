v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=preset}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=vmid}
C {iopin.sym} -400 -520 0 0 {name=p8 lab=ib_cp}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=out}
C {iopin.sym} -400 -440 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vss}
T {bias and enable} -60 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib_cp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_cp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib_cp}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=ib_cp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=up_gate}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=buffer_gate}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=enb}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=en}
C {lab_pin.sym} 2120 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=enb}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=en}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 330 0 1 {name=l37 lab=presetb}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=preset}
C {lab_pin.sym} 320 270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 1 {name=l41 lab=presetb}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=preset}
C {lab_pin.sym} 620 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 270 0 1 {name=l45 lab=out}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=preset}
C {lab_pin.sym} 920 330 0 1 {name=l47 lab=vmid}
C {lab_pin.sym} 920 300 0 1 {name=l48 lab=vss}
T {wide to hold vctrl at ss -40 C} 860 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M13 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 330 0 1 {name=l49 lab=out}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=presetb}
C {lab_pin.sym} 1220 270 0 1 {name=l51 lab=vmid}
C {lab_pin.sym} 1220 300 0 1 {name=l52 lab=vdd}
T {lvt, conducts at vmid} 1160 360 0 0 0.15 0.15 {}
T {pump switches and sources} -60 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M14 L=0.75 W=12 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 1 {name=l53 lab=up_drain}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=up_gate}
C {lab_pin.sym} 20 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l56 lab=vdd}
T {lvt for headroom at 1.15 V out, 9 um2 units for matching} -40 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=M15 L=0.35 W=1 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 630 0 1 {name=l57 lab=out}
C {lab_pin.sym} 280 600 0 0 {name=l58 lab=upb}
C {lab_pin.sym} 320 570 0 1 {name=l59 lab=up_drain}
C {lab_pin.sym} 320 600 0 1 {name=l60 lab=vdd}
T {lvt, wide for 0.2 V drop at ss 105 C} 260 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=M16 L=0.35 W=1 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 630 0 1 {name=l61 lab=buffer}
C {lab_pin.sym} 580 600 0 0 {name=l62 lab=up}
C {lab_pin.sym} 620 570 0 1 {name=l63 lab=up_drain}
C {lab_pin.sym} 620 600 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M17 L=0.35 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 1 {name=l65 lab=out}
C {lab_pin.sym} 880 600 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 920 630 0 1 {name=l67 lab=down_drain}
C {lab_pin.sym} 920 600 0 1 {name=l68 lab=vss}
T {same gate as the up switch, so equal channel charge} 860 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M18 L=0.35 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 1 {name=l69 lab=buffer}
C {lab_pin.sym} 1180 600 0 0 {name=l70 lab=dnb}
C {lab_pin.sym} 1220 630 0 1 {name=l71 lab=down_drain}
C {lab_pin.sym} 1220 600 0 1 {name=l72 lab=vss}
T {3.5 um units: 87.5 uA, the loop gain near lock} 1460 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M19 L=2 W=3.5 nf=1 mult=10 model=nfet_01v8 spiceprefix=X
ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 570 0 1 {name=l73 lab=down_drain}
C {lab_pin.sym} 1480 600 0 0 {name=l74 lab=ib_cp}
C {lab_pin.sym} 1520 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l76 lab=vss}
T {replica, one fifth of the pump} -60 810 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=M20 L=0.75 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 1 {name=l77 lab=replica_up}
C {lab_pin.sym} -20 900 0 0 {name=l78 lab=up_gate}
C {lab_pin.sym} 20 870 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=M21 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 930 0 1 {name=l81 lab=replica}
C {lab_pin.sym} 280 900 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 320 870 0 1 {name=l83 lab=replica_up}
C {lab_pin.sym} 320 900 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M22 L=0.35 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 870 0 1 {name=l85 lab=replica}
C {lab_pin.sym} 580 900 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 620 930 0 1 {name=l87 lab=replica_down}
C {lab_pin.sym} 620 900 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M23 L=2 W=3.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 870 0 1 {name=l89 lab=replica_down}
C {lab_pin.sym} 880 900 0 0 {name=l90 lab=ib_cp}
C {lab_pin.sym} 920 930 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l92 lab=vss}
T {matching amplifier, replica to out} -60 1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M24 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l93 lab=match_tail_n}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=ib_cp}
C {lab_pin.sym} 20 1230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1200 0 0 {name=M25 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1170 0 1 {name=l97 lab=match_source}
C {lab_pin.sym} 280 1200 0 0 {name=l98 lab=replica}
C {lab_pin.sym} 320 1230 0 1 {name=l99 lab=match_tail_n}
C {lab_pin.sym} 320 1200 0 1 {name=l100 lab=vss}
T {lvt pairs, each covers one end of the window} 260 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=M26 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1170 0 1 {name=l101 lab=match_fold_p}
C {lab_pin.sym} 580 1200 0 0 {name=l102 lab=out}
C {lab_pin.sym} 620 1230 0 1 {name=l103 lab=match_tail_n}
C {lab_pin.sym} 620 1200 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=M27 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1230 0 1 {name=l105 lab=match_tail_p}
C {lab_pin.sym} 880 1200 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} 920 1170 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 920 1200 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=M28 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1230 0 1 {name=l109 lab=match_sink}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=replica}
C {lab_pin.sym} 1220 1170 0 1 {name=l111 lab=match_tail_p}
C {lab_pin.sym} 1220 1200 0 1 {name=l112 lab=match_tail_p}
T {body on tail for headroom} 1160 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=M29 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1230 0 1 {name=l113 lab=match_fold_n}
C {lab_pin.sym} 1480 1200 0 0 {name=l114 lab=out}
C {lab_pin.sym} 1520 1170 0 1 {name=l115 lab=match_tail_p}
C {lab_pin.sym} 1520 1200 0 1 {name=l116 lab=match_tail_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1200 0 0 {name=M30 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1230 0 1 {name=l117 lab=match_source}
C {lab_pin.sym} 1780 1200 0 0 {name=l118 lab=match_source}
C {lab_pin.sym} 1820 1170 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1820 1200 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=M31 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1230 0 1 {name=l121 lab=up_gate}
C {lab_pin.sym} 2080 1200 0 0 {name=l122 lab=match_source}
C {lab_pin.sym} 2120 1170 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2120 1200 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M32 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 1 {name=l125 lab=match_sink}
C {lab_pin.sym} -20 1500 0 0 {name=l126 lab=match_sink}
C {lab_pin.sym} 20 1530 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=M33 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1470 0 1 {name=l129 lab=up_gate}
C {lab_pin.sym} 280 1500 0 0 {name=l130 lab=match_sink}
C {lab_pin.sym} 320 1530 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 320 1500 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=M34 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1530 0 1 {name=l133 lab=match_fold_p}
C {lab_pin.sym} 580 1500 0 0 {name=l134 lab=match_fold_p}
C {lab_pin.sym} 620 1470 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 620 1500 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1500 0 0 {name=M35 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1530 0 1 {name=l137 lab=match_sink}
C {lab_pin.sym} 880 1500 0 0 {name=l138 lab=match_fold_p}
C {lab_pin.sym} 920 1470 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 920 1500 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M36 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1470 0 1 {name=l141 lab=match_fold_n}
C {lab_pin.sym} 1180 1500 0 0 {name=l142 lab=match_fold_n}
C {lab_pin.sym} 1220 1530 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=M37 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1470 0 1 {name=l145 lab=match_source}
C {lab_pin.sym} 1480 1500 0 0 {name=l146 lab=match_fold_n}
C {lab_pin.sym} 1520 1530 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1520 1500 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1500 0 0 {name=R1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1470 0 0 {name=l149 lab=up_gate}
C {lab_pin.sym} 1800 1530 0 0 {name=l150 lab=match_zero}
C {lab_pin.sym} 1780 1500 0 0 {name=l151 lab=vss}
T {zero beyond unity gain} 1760 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1500 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l152 lab=match_zero}
C {lab_pin.sym} 2100 1530 0 0 {name=l153 lab=replica}
T {buffer amplifier, dump node to out} -60 1710 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M38 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1770 0 1 {name=l154 lab=buffer_tail_n}
C {lab_pin.sym} -20 1800 0 0 {name=l155 lab=ib_cp}
C {lab_pin.sym} 20 1830 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1800 0 0 {name=M39 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1770 0 1 {name=l158 lab=buffer_source}
C {lab_pin.sym} 280 1800 0 0 {name=l159 lab=buffer}
C {lab_pin.sym} 320 1830 0 1 {name=l160 lab=buffer_tail_n}
C {lab_pin.sym} 320 1800 0 1 {name=l161 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1800 0 0 {name=M40 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1770 0 1 {name=l162 lab=buffer_fold_p}
C {lab_pin.sym} 580 1800 0 0 {name=l163 lab=out}
C {lab_pin.sym} 620 1830 0 1 {name=l164 lab=buffer_tail_n}
C {lab_pin.sym} 620 1800 0 1 {name=l165 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1800 0 0 {name=M41 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1830 0 1 {name=l166 lab=buffer_tail_p}
C {lab_pin.sym} 880 1800 0 0 {name=l167 lab=pbias}
C {lab_pin.sym} 920 1770 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 920 1800 0 1 {name=l169 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=M42 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1830 0 1 {name=l170 lab=buffer_sink}
C {lab_pin.sym} 1180 1800 0 0 {name=l171 lab=buffer}
C {lab_pin.sym} 1220 1770 0 1 {name=l172 lab=buffer_tail_p}
C {lab_pin.sym} 1220 1800 0 1 {name=l173 lab=buffer_tail_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1800 0 0 {name=M43 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1830 0 1 {name=l174 lab=buffer_fold_n}
C {lab_pin.sym} 1480 1800 0 0 {name=l175 lab=out}
C {lab_pin.sym} 1520 1770 0 1 {name=l176 lab=buffer_tail_p}
C {lab_pin.sym} 1520 1800 0 1 {name=l177 lab=buffer_tail_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1800 0 0 {name=M44 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1830 0 1 {name=l178 lab=buffer_source}
C {lab_pin.sym} 1780 1800 0 0 {name=l179 lab=buffer_source}
C {lab_pin.sym} 1820 1770 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 1820 1800 0 1 {name=l181 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1800 0 0 {name=M45 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1830 0 1 {name=l182 lab=buffer_gate}
C {lab_pin.sym} 2080 1800 0 0 {name=l183 lab=buffer_source}
C {lab_pin.sym} 2120 1770 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 2120 1800 0 1 {name=l185 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M46 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2070 0 1 {name=l186 lab=buffer_sink}
C {lab_pin.sym} -20 2100 0 0 {name=l187 lab=buffer_sink}
C {lab_pin.sym} 20 2130 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l189 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2100 0 0 {name=M47 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2070 0 1 {name=l190 lab=buffer_gate}
C {lab_pin.sym} 280 2100 0 0 {name=l191 lab=buffer_sink}
C {lab_pin.sym} 320 2130 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 320 2100 0 1 {name=l193 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2100 0 0 {name=M48 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2130 0 1 {name=l194 lab=buffer_fold_p}
C {lab_pin.sym} 580 2100 0 0 {name=l195 lab=buffer_fold_p}
C {lab_pin.sym} 620 2070 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 620 2100 0 1 {name=l197 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2100 0 0 {name=M49 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2130 0 1 {name=l198 lab=buffer_sink}
C {lab_pin.sym} 880 2100 0 0 {name=l199 lab=buffer_fold_p}
C {lab_pin.sym} 920 2070 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 920 2100 0 1 {name=l201 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=M50 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2070 0 1 {name=l202 lab=buffer_fold_n}
C {lab_pin.sym} 1180 2100 0 0 {name=l203 lab=buffer_fold_n}
C {lab_pin.sym} 1220 2130 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=M51 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2070 0 1 {name=l206 lab=buffer_source}
C {lab_pin.sym} 1480 2100 0 0 {name=l207 lab=buffer_fold_n}
C {lab_pin.sym} 1520 2130 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 1520 2100 0 1 {name=l209 lab=vss}
T {buffer output stage} -60 2310 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=M52 L=1 W=8 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2430 0 1 {name=l210 lab=buffer}
C {lab_pin.sym} -20 2400 0 0 {name=l211 lab=buffer_gate}
C {lab_pin.sym} 20 2370 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l213 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=M53 L=2 W=4 nf=1 mult=11 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2370 0 1 {name=l214 lab=buffer}
C {lab_pin.sym} 280 2400 0 0 {name=l215 lab=ib_cp}
C {lab_pin.sym} 320 2430 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 320 2400 0 1 {name=l217 lab=vss}
T {sinks the whole up current while dn is on} 260 2460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 2400 0 0 {name=R2 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2370 0 0 {name=l218 lab=buffer_gate}
C {lab_pin.sym} 600 2430 0 0 {name=l219 lab=buffer_zero}
C {lab_pin.sym} 580 2400 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2400 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l221 lab=buffer_zero}
C {lab_pin.sym} 900 2430 0 0 {name=l222 lab=buffer}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l223 lab=buffer}
C {lab_pin.sym} 1200 2430 0 0 {name=l224 lab=vss}
T {holds the dump node through switching} 1160 2460 0 0 0.15 0.15 {}
T {switch gate dummies} -60 2610 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=M54 L=0.35 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2670 0 1 {name=l225 lab=replica_down}
C {lab_pin.sym} -20 2700 0 0 {name=l226 lab=up}
C {lab_pin.sym} 20 2730 0 1 {name=l227 lab=replica_down}
C {lab_pin.sym} 20 2700 0 1 {name=l228 lab=vss}
T {down switch gate on up, shorted} -40 2760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2700 0 0 {name=M55 L=0.35 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2670 0 1 {name=l229 lab=replica_down}
C {lab_pin.sym} 280 2700 0 0 {name=l230 lab=upb}
C {lab_pin.sym} 320 2730 0 1 {name=l231 lab=replica_down}
C {lab_pin.sym} 320 2700 0 1 {name=l232 lab=vss}
T {down switch gate on upb, shorted} 260 2760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2700 0 0 {name=M56 L=0.35 W=0.95 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X
ad=0.2755 as=0.2755 pd=2.48 ps=2.48 nrd=0.3053 nrs=0.3053 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2730 0 1 {name=l233 lab=replica_up}
C {lab_pin.sym} 580 2700 0 0 {name=l234 lab=dn}
C {lab_pin.sym} 620 2670 0 1 {name=l235 lab=replica_up}
C {lab_pin.sym} 620 2700 0 1 {name=l236 lab=vdd}
T {up switch gate on dn, shorted} 560 2760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2700 0 0 {name=M57 L=0.35 W=1.05 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X
ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2730 0 1 {name=l237 lab=replica_up}
C {lab_pin.sym} 880 2700 0 0 {name=l238 lab=dnb}
C {lab_pin.sym} 920 2670 0 1 {name=l239 lab=replica_up}
C {lab_pin.sym} 920 2700 0 1 {name=l240 lab=vdd}
T {up switch gate on dnb, shorted} 860 2760 0 0 0.15 0.15 {}
T {on the replica source nodes: the bias of the switch sources, and no path into out. pfet widths set the skew} -40 2800 0 0 0.15 0.15 {}
