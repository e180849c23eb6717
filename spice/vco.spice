* ring and its eight phase buffers; phase 0's tap clocks the prescaler

.subckt vco vctrl band0 band1 band2 band3 ib_ring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tap vdd vss
xring vctrl band0 band1 band2 band3 ib_ring en n0 n1 n2 n3 n4 n5 n6 n7 vdd vss ring

xbuf0 n0 ph0 tap vdd vss phase_buffer
xbuf1 n1 ph1 tap1 vdd vss phase_buffer
xbuf2 n2 ph2 tap2 vdd vss phase_buffer
xbuf3 n3 ph3 tap3 vdd vss phase_buffer
xbuf4 n4 ph4 tap4 vdd vss phase_buffer
xbuf5 n5 ph5 tap5 vdd vss phase_buffer
xbuf6 n6 ph6 tap6 vdd vss phase_buffer
xbuf7 n7 ph7 tap7 vdd vss phase_buffer

* dummies equal to the prescaler's clock input (spice/tap_dummy.spice)
xdummy1 tap1 vdd vss tap_dummy
xdummy2 tap2 vdd vss tap_dummy
xdummy3 tap3 vdd vss tap_dummy
xdummy4 tap4 vdd vss tap_dummy
xdummy5 tap5 vdd vss tap_dummy
xdummy6 tap6 vdd vss tap_dummy
xdummy7 tap7 vdd vss tap_dummy

* wire estimates
cw0 n0 vss 3f
cw1 n1 vss 3f
cw2 n2 vss 3f
cw3 n3 vss 3f
cw4 n4 vss 3f
cw5 n5 vss 3f
cw6 n6 vss 3f
cw7 n7 vss 3f
cwt0 tap vss 5f
cwt1 tap1 vss 5f
cwt2 tap2 vss 5f
cwt3 tap3 vss 5f
cwt4 tap4 vss 5f
cwt5 tap5 vss 5f
cwt6 tap6 vss 5f
cwt7 tap7 vss 5f
.ends vco
