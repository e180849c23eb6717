* analog core: bias, detector, pump, filter, oscillator and divider

.subckt pll_core ref en fast en_ring cp_en pfd_en preset div_rst band0 band1 band2 band3 b0 b1 b2 a0 a1
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb_logic pe vctrl vdd vss
xbias en fast ib_cp ib_ring vmid vdd vss bias
xpfd ref fb pfd_en up upb dn dnb pe vdd vss pfd
xcp up upb dn dnb cp_en preset vmid ib_cp cpout vdd vss cp
xfilter cpout vctrl vss loop_filter
xvco vctrl band0 band1 band2 band3 ib_ring en_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tap vdd vss vco
xdiv tap b0 b1 b2 a0 a1 div_rst fb fb_logic vdd vss divider

* wire estimates
cwup up vss 3f
cwupb upb vss 3f
cwdn dn vss 3f
cwdnb dnb vss 3f
cwfb fb vss 10f
cwcp cpout vss 10f
cwvc vctrl vss 10f
cwib ib_ring vss 20f
.ends pll_core
