detector and pump charge per reference cycle against the feedback offset, pump output held

* a coarse pass from -300 to +300 ps finds the zero-charge offset at each held level, and a dense
* pass then steps 15 ps either side of it; one offset a cycle after a warm-up cycle. The callers set
* the levels, whether the coarse pass keeps only its three central offsets (-60, 0 and +60 ps),
* whether the dense pass runs, and the feedback's rise, or, in bench/pump.py, the feedback source
.param fbrise=41p
.csparam supply={vdd}
.csparam fbrise={fbrise}

* bias, detector and pump as in pll_core; the pump enabled and settled, the detector released
* half a period before the first reference edge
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

* reference from 50 ohm with 100 ps edges, first rise crossing mid-swing at 15.05 ns
vref ref_src 0 pulse(0 {vdd} 15n 100p 100p 9.9n 20n)
rref ref_src ref 50

* feedback from 50 ohm, its rise v(offset) after the reference's, with the counters' 20 to 80 % rise
* as model/fit.py measures it; bench/pump.py drives fb through a copy of the counters' output stage
* instead. The offset moves on the high plateau, a quarter period after each rise
vcoarse coarse 0 pwl(0 -300p 40.05n -300p 41.05n -150p 60.05n -150p 61.05n -60p 80.05n -60p
+ 81.05n 0 100.05n 0 101.05n 60p 120.05n 60p 121.05n 150p 140.05n 150p 141.05n 300p)
vdense dense 0 pwl(0 -45p 40.05n -45p 41.05n -30p 60.05n -30p 61.05n -15p 80.05n -15p
+ 81.05n 0 100.05n 0 101.05n 15p 120.05n 15p 121.05n 30p 140.05n 30p 141.05n 45p)
vcentral central 0 pwl(0 -60p 40.05n -60p 41.05n 0 60.05n 0 61.05n 60p)
vcentre centre 0 0
vpass pass 0 0
boffset offset 0 v = v(centre) + (v(pass) > 1.5 ? v(central) : (v(pass) > 0.5 ? v(dense) : v(coarse)))
bfb fb_src 0 v = {vdd} / 2 * (1 + tanh(2 * 0.693147 / (2 * pi * 50meg * fbrise)
+ * sin(2 * pi * 50meg * (time - 15.05n - v(offset)))))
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

* tight truncation error holds the edges; the step limit barely matters under it
.options klu method=trap trtol=1 reltol=1e-4
.control
set num_threads=1
let half = supply / 2
save v(ref) v(fb) i(vhold)
set levels = ( 0.55 0.85 1.15 )
set central = 0
set dense = 1
let index = 0
foreach level $levels
  alter vhold dc = $level

  * coarse pass: seven offsets, or the central three, after a warm-up cycle
  let cycles = 7
  alter vpass dc = 0
  if $central
    let cycles = 3
    alter vpass dc = 2
  end
  alter vcentre dc = 0
  let span = 6n + 20n * (cycles + 1)
  tran 10p $&span 0 200p
  let offset = vector(cycles)
  let charge = vector(cycles)
  let k = 0
  while k < cycles
    let from = 25.05n + 20n * k
    let to = from + 20n
    meas tran tref when v(ref)=$&half rise=1 td=$&from > /dev/null
    meas tran tfb when v(fb)=$&half rise=1 td=$&from > /dev/null
    meas tran q integ i(vhold) from=$&from to=$&to > /dev/null
    let offset[k] = tfb - tref
    let charge[k] = q
    let k = k + 1
  end

  * zero of the coarse pass: the sign change with the least charge either side
  let zero = 0
  let best = 1
  let k = 0
  while k < cycles - 1
    if charge[k] * charge[k + 1] <= 0
      let size = abs(charge[k]) + abs(charge[k + 1])
      if size < best
        let best = size
        let zero = offset[k] - charge[k] * (offset[k + 1] - offset[k]) / (charge[k + 1] - charge[k])
      end
    end
    let k = k + 1
  end
  let k = 0
  while k < cycles
    let coarse_offset = offset[k]
    let coarse_charge = charge[k]
    print index coarse_offset coarse_charge
    let k = k + 1
  end
  print index zero

  if $dense
    * dense pass: seven offsets 15 ps apart around that zero
    alter vpass dc = 1
    alter vcentre dc = $&zero
    tran 10p 166n 0 200p
    let k = 0
    while k < 7
      let from = 25.05n + 20n * k
      let to = from + 20n
      meas tran tref when v(ref)=$&half rise=1 td=$&from > /dev/null
      meas tran tfb when v(fb)=$&half rise=1 td=$&from > /dev/null
      meas tran q integ i(vhold) from=$&from to=$&to > /dev/null
      let dense_offset = tfb - tref
      let dense_charge = q
      print index dense_offset dense_charge
      let k = k + 1
    end
  end
  let index = index + 1
  destroy all
end
.endc
.end
