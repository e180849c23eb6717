ring frequency drift after en, band 0 or 15, from a plain operating point

.include $ROOT/spice/vco.spice
.include $ROOT/spice/tap_dummy.spice
.param band=0

vsup vdd 0 {vdd}

* bias with fast held high through the run: fast shorts the ring mirror's gate filter, so its 8 us
* pole cannot drift in the windows and the ring current is the settled one
rbiasen vdd bias_en 50
rbiasfast vdd bias_fast 50
xbias bias_en bias_fast ib_cp ib_ring vmid vdd 0 bias
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring and its eight buffers at vmid's control voltage, en rising at 1 ns; every band bit alike
vvc vc_src 0 0.85
rvc vc_src vctrl 1k
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_src en 50
vband bands 0 {vdd*band/15}
rband0 bands band0 50
rband1 bands band1 50
rband2 bands band2 50
rband3 bands band3 50
xvco vctrl band0 band1 band2 band3 ib_ring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tap vdd 0 vco
* phase 0's tap carries the dummy of the prescaler's clock input in place of the prescaler
xtap tap vdd 0 tap_dummy

* lane loads: wire estimate and the first repeater, on their own supply
vlane vlane 0 {vdd}
cl0 ph0 0 150f
cl1 ph1 0 150f
cl2 ph2 0 150f
cl3 ph3 0 150f
cl4 ph4 0 150f
cl5 ph5 0 150f
cl6 ph6 0 150f
cl7 ph7 0 150f
xl0 ph0 0 0 vlane vlane lane0 sky130_fd_sc_hd__clkbuf_4
xl1 ph1 0 0 vlane vlane lane1 sky130_fd_sc_hd__clkbuf_4
xl2 ph2 0 0 vlane vlane lane2 sky130_fd_sc_hd__clkbuf_4
xl3 ph3 0 0 vlane vlane lane3 sky130_fd_sc_hd__clkbuf_4
xl4 ph4 0 0 vlane vlane lane4 sky130_fd_sc_hd__clkbuf_4
xl5 ph5 0 0 vlane vlane lane5 sky130_fd_sc_hd__clkbuf_4
xl6 ph6 0 0 vlane vlane lane6 sky130_fd_sc_hd__clkbuf_4
xl7 ph7 0 0 vlane vlane lane7 sky130_fd_sc_hd__clkbuf_4

* difference of the opposite phases, for the measures alone
bring ring 0 v = v(ph0) - v(ph4)
rring ring 0 1meg

* the figure is the change between two windows of one run, which a reltol of 3e-3 moves by under
* 0.0002 % (0.3 us of band 15 at ff, design run), and it takes 40 % less cpu than the default
.options klu method=trap reltol=3e-3
.tran 10p 2.002u 0 15p

* measures
.meas tran early_first when v(ring)=0 rise=1 from=0.501u to=0.701u
.meas tran early_last when v(ring)=0 rise=last from=0.501u to=0.701u
.meas tran early_period trig v(ring) val=0 rise=1 td=0.501u targ v(ring) val=0 rise=2 td=0.501u
.meas tran late_first when v(ring)=0 rise=1 from=1.801u to=2.001u
.meas tran late_last when v(ring)=0 rise=last from=1.801u to=2.001u
.meas tran late_period trig v(ring) val=0 rise=1 td=1.801u targ v(ring) val=0 rise=2 td=1.801u
.meas tran early_mhz param='floor((early_last - early_first) / early_period + 0.5) / (early_last - early_first) / 1e6'
.meas tran late_mhz param='floor((late_last - late_first) / late_period + 0.5) / (late_last - late_first) / 1e6'
.meas tran drift_pct param='100 * abs(late_mhz / early_mhz - 1)'
.end
