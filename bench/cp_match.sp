pump up and down currents across the control window, pump alone

xdut up upb dn dnb en preset vmid ib out vdd 0 cp
vdd vdd 0 {vdd}
iib vdd ib 10u
vmid vmid 0 0.85

* logic inputs from 50 ohm, up alone first
vup up_src 0 {vdd}
rup up_src up 50
vupb upb_src 0 0
rupb upb_src upb 50
vdn dn_src 0 0
rdn dn_src dn 50
vdnb dnb_src 0 {vdd}
rdnb dnb_src dnb 50
ven en_src 0 {vdd}
ren en_src en 50
vpreset preset_src 0 0
rpreset preset_src preset 50

* output held across the window
vout out 0 0.85

.options method=trap
.control
set num_threads=1

* up alone, current into the output
dc vout 0.55 1.1501 0.01
let up_a = i(vout)

* down alone, current out of the output
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
dc vout 0.55 1.1501 0.01
let down_a = -i(vout)

let mismatch = 200 * abs(dc1.up_a - down_a) / (dc1.up_a + down_a)
let mismatch_pct = vecmax(mismatch)
let up_min_ua = 1e6 * vecmin(dc1.up_a)
let up_max_ua = 1e6 * vecmax(dc1.up_a)
let down_min_ua = 1e6 * vecmin(down_a)
let down_max_ua = 1e6 * vecmax(down_a)
echo "mismatch_pct = $&mismatch_pct"
echo "up_min_ua = $&up_min_ua"
echo "up_max_ua = $&up_max_ua"
echo "down_min_ua = $&down_min_ua"
echo "down_max_ua = $&down_max_ua"
.endc
.end
