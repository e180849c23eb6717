ring frequency drift after en, bands 0 and 15, from a plain operating point

.param band=0

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vlane vlane 0 {vdd}

* bias with fast held high through the run: fast shorts the ring mirror's gate filter, so its 8 us
* pole cannot drift in the windows and the ring current is the settled one from the operating point
rbiasen vdd bias_en 50
rbiasfast vdd bias_fast 50
xbias bias_en bias_fast ib_cp ib_ring vmid vdd 0 bias
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring at vmid's control voltage, en rising at 1 ns; bands 0 and 15 set every bit alike
vvc vc_src 0 0.85
rvc vc_src vctrl 1k
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_src en 50
vband bands 0 {vdd*band/15}
rband0 bands band0 50
rband1 bands band1 50
rband2 bands band2 50
rband3 bands band3 50
xring vctrl band0 band1 band2 band3 ib_ring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring

* phase buffers with lane loads and wire estimates; tap 0 clocks the prescaler into the counters' input
xbuf0 ph0 out0 tap0 vbuf 0 phase_buffer
xbuf1 ph1 out1 tap1 vbuf 0 phase_buffer
xbuf2 ph2 out2 tap2 vbuf 0 phase_buffer
xbuf3 ph3 out3 tap3 vbuf 0 phase_buffer
xbuf4 ph4 out4 tap4 vbuf 0 phase_buffer
xbuf5 ph5 out5 tap5 vbuf 0 phase_buffer
xbuf6 ph6 out6 tap6 vbuf 0 phase_buffer
xbuf7 ph7 out7 tap7 vbuf 0 phase_buffer
clane0 out0 0 150f
clane1 out1 0 150f
clane2 out2 0 150f
clane3 out3 0 150f
clane4 out4 0 150f
clane5 out5 0 150f
clane6 out6 0 150f
clane7 out7 0 150f
xlane0 out0 0 0 vlane vlane lane0 sky130_fd_sc_hd__clkbuf_4
xlane1 out1 0 0 vlane vlane lane1 sky130_fd_sc_hd__clkbuf_4
xlane2 out2 0 0 vlane vlane lane2 sky130_fd_sc_hd__clkbuf_4
xlane3 out3 0 0 vlane vlane lane3 sky130_fd_sc_hd__clkbuf_4
xlane4 out4 0 0 vlane vlane lane4 sky130_fd_sc_hd__clkbuf_4
xlane5 out5 0 0 vlane vlane lane5 sky130_fd_sc_hd__clkbuf_4
xlane6 out6 0 0 vlane vlane lane6 sky130_fd_sc_hd__clkbuf_4
xlane7 out7 0 0 vlane vlane lane7 sky130_fd_sc_hd__clkbuf_4
cwire0 ph0 0 3f
cwire1 ph1 0 3f
cwire2 ph2 0 3f
cwire3 ph3 0 3f
cwire4 ph4 0 3f
cwire5 ph5 0 3f
cwire6 ph6 0 3f
cwire7 ph7 0 3f
cwtap0 tap0 0 5f
cwtap1 tap1 0 5f
cwtap2 tap2 0 5f
cwtap3 tap3 0 5f
cwtap4 tap4 0 5f
cwtap5 tap5 0 5f
cwtap6 tap6 0 5f
cwtap7 tap7 0 5f
xpre tap0 0 prescaled vbuf 0 prescaler
cpre prescaled 0 3f
xcountp countin prescaled vbuf vbuf sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcountn countin prescaled 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtp1 vbuf tap1 vbuf vbuf sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtn1 0 tap1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xtp2 vbuf tap2 vbuf vbuf sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtn2 0 tap2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xtp3 vbuf tap3 vbuf vbuf sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtn3 0 tap3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xtp4 vbuf tap4 vbuf vbuf sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtn4 0 tap4 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xtp5 vbuf tap5 vbuf vbuf sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtn5 0 tap5 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xtp6 vbuf tap6 vbuf vbuf sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtn6 0 tap6 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xtp7 vbuf tap7 vbuf vbuf sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtn7 0 tap7 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

.options klu method=trap
.control
set num_threads=1
save v(ph0) v(ph4)
foreach code 0 15
  alterparam band = $code
  reset
  tran 10p 2.002u 0 15p

  * measures
  let ring = v(ph0) - v(ph4)
  meas tran early_first when ring=0 rise=1 from=0.501u to=0.701u
  meas tran early_last when ring=0 rise=last from=0.501u to=0.701u
  meas tran early_period trig ring val=0 rise=1 td=0.501u targ ring val=0 rise=2 td=0.501u
  meas tran late_first when ring=0 rise=1 from=1.801u to=2.001u
  meas tran late_last when ring=0 rise=last from=1.801u to=2.001u
  meas tran late_period trig ring val=0 rise=1 td=1.801u targ ring val=0 rise=2 td=1.801u
  let early_mhz = floor((early_last - early_first) / early_period + 0.5) / (early_last - early_first) / 1e6
  let late_mhz = floor((late_last - late_first) / late_period + 0.5) / (late_last - late_first) / 1e6
  let drift_pct = 100 * abs(late_mhz / early_mhz - 1)
  print early_mhz late_mhz drift_pct
  destroy all
end
.endc
.end
