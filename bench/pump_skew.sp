skew of up against dn and upb against dnb at the pump's switch gates, detector driving the pump

* ref and fb aligned, from 50 ohm with 100 ps edges; the pump enabled and settled at the operating point
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vfast fast_src 0 0
rfast fast_src fast 1k
vcpen cp_en_src 0 {vdd}
rcpen cp_en_src cp_en 1k
vpreset preset_src 0 0
rpreset preset_src preset 1k
vpfden pfd_en_src 0 pwl(0 0 5n 0 5.1n {vdd})
rpfden pfd_en_src pfd_en 1k
vref ref_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rref ref_src ref 50
vfb fb_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rfb fb_src fb 50

xbias en fast ib_cp ib_ring vmid vdd 0 bias
vring ib_ring 0 1.3 $ ring supply node
xpfd ref fb pfd_en up upb dn dnb pe vdd 0 pfd
xcp up upb dn dnb cp_en preset vmid ib_cp cpout vdd 0 cp
vhold cpout 0 0.85

* wire estimates of pll_core
cwup up 0 3f
cwupb upb 0 3f
cwdn dn 0 3f
cwdnb dnb 0 3f
cwfb fb 0 10f
cwcp cpout 0 10f

.csparam half={vdd/2}

* tight truncation error holds the edges to a fraction of a picosecond
.options method=trap trtol=1 reltol=1e-4
.control
set num_threads=1
foreach level 0.55 0.85 1.15
  alter vhold dc = $level
  tran 2p 80n 0 50p
  meas tran up_rise when v(up)=$&half rise=3
  meas tran dn_rise when v(dn)=$&half rise=3
  meas tran up_fall when v(up)=$&half fall=3
  meas tran dn_fall when v(dn)=$&half fall=3
  meas tran upb_fall when v(upb)=$&half fall=3
  meas tran dnb_fall when v(dnb)=$&half fall=3
  meas tran upb_rise when v(upb)=$&half rise=3
  meas tran dnb_rise when v(dnb)=$&half rise=3
  let rise = 1e12 * (up_rise - dn_rise)
  let fall = 1e12 * (up_fall - dn_fall)
  let bar_fall = 1e12 * (upb_fall - dnb_fall)
  let bar_rise = 1e12 * (upb_rise - dnb_rise)
  if $level = 0.55
    echo "skew_rise_ps_0v55 = $&rise"
    echo "skew_fall_ps_0v55 = $&fall"
    echo "skew_bar_fall_ps_0v55 = $&bar_fall"
    echo "skew_bar_rise_ps_0v55 = $&bar_rise"
  end
  if $level = 0.85
    echo "skew_rise_ps_0v85 = $&rise"
    echo "skew_fall_ps_0v85 = $&fall"
    echo "skew_bar_fall_ps_0v85 = $&bar_fall"
    echo "skew_bar_rise_ps_0v85 = $&bar_rise"
  end
  if $level = 1.15
    echo "skew_rise_ps_1v15 = $&rise"
    echo "skew_fall_ps_1v15 = $&fall"
    echo "skew_bar_fall_ps_1v15 = $&bar_fall"
    echo "skew_bar_rise_ps_1v15 = $&bar_rise"
  end
end
.endc
.end
