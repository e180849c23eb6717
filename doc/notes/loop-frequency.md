# Ten-cycle run off frequency

The ten transistor cycles start at the band and control voltage that the loop bench's oscillator runs give for 800 MHz. The first bench started them about 0.1 % off frequency, so the feedback offset drifted by up to 250 ps over the ten cycles. A straight line between two oscillator runs was taken to be the cause. Three larger causes were found.

## Floating band capacitors

A band bit that is set opens the switch under its MIM capacitors, and the capacitor's bottom plate then floats on the switch's drain junction. At the operating point that node sits at vss. Once the ring runs, each swing takes it about 0.5 V below vss, where the off nfet conducts in reverse and pumps the node up. The series capacitance falls as the node rises, so the frequency climbs roughly with the logarithm of the time since the ring started.

Design runs at ss, band 13, vctrl 0.85 V, with the bias, phase buffers, lane loads and the prescaler on the tap (schematic, `CORNER=ss`, scripts in build/run/loop/design):

| Time after en (ns) | 23 | 44 | 106 | 190 | 273 | 357 |
|---|---|---|---|---|---|---|
| frequency over 16 periods (MHz) | 767.02 | 767.27 | 767.67 | 767.94 | 768.10 | 768.21 |
| floating node, mean (V) | 0.210 | 0.233 | 0.265 | 0.287 | 0.300 | |

At tt, band 10, the rise from 13 to 86 ns was 0.042 %. The oscillator runs measured 15 to 27 ns after en, and the ten cycles ran from about 45 to 260 ns, so the ring was fast in the ten cycles by a part of that rise. In the chip the node keeps climbing by about 0.1 V a decade of time, and its lowest swing reaches about -0.1 V some tens of microseconds after the band was set, where the reverse conduction has nearly stopped.

Every ring run of the loop bench then started the floating nodes there. A zero-length run of the same deck gave the ring's nodes in their forced state (en low), and the band nodes of every set bit got the initial condition -0.1 V plus 0.96 times their ring node's level, 0.96 being the measured ratio of their swing to the ring node's. With that start the ss frequency above held at 769.99 MHz within 0.005 % from 12 to 280 ns. The final oscillator deck, run once for 300 ns at the lock point, gave 800.002 MHz at tt (band 11, 0.8122 V) and 800.049 MHz at ss (band 13, 0.9165 V) over its 16 periods from 6 ns, and 799.956 and 799.968 MHz over the 156 periods from 100 ns, 0.006 and 0.010 % apart.

The open plates are now held at their ring nodes by a switch of their own (doc/notes/ring-band-plates.md), so no plate floats. The band_plate_drift row (ring_drift.drift_pct, at most 0.02 %) compares the ring's frequency 0.5 to 0.7 us and 1.8 to 2.0 us after en from a plain operating point, and the held plates moved it by 0.0021 % at most at tt, ss and ff in bands 0 and 15, against 0.037 to 0.090 % for the floating plates in band 15 (`signoff sim signoff/pll.toml ring_drift --corner c`, schematic). The initial conditions are gone. Every ring run starts from its plain operating point, and the forced-state run of each deck only gives the .nodeset that starts the iteration. The loop bench has not been run on the held plates, so the figures under Results are from the floating plates with their initial conditions.

## Time step and tap load

The oscillator runs used a 20 ps largest step and the ten cycles 25 ps. At tt, band 11, 0.8162 V the same deck gave 800.075 MHz at 20 ps and 800.413 MHz at 25 ps, 0.042 % apart. The oscillator runs now use the ten cycles' 25 ps, because their purpose is to predict the ten cycles' frequency. The tap of phase 0 now drives the prescaler (dividing by 4, as at N = 16) into an inverter the size of the counters' clock input, in place of the tap dummy.

## Secant step

The band search's runs at vmid choose the band. Runs 0.1 V either side of vmid give a first control voltage by the straight line, a third run is made there, and one secant step through the third run and the run on the other side of the target gives the ten cycles' control voltage. Each run counts 16 periods of phase 0 (four prescaler cycles) from 6 ns.

## Results

`signoff sim signoff/pll.toml loop --corner c`, schematic. probe_error_pct is the frequency of the whole core, pump idle, in the probe run at the final control voltage, against 800 MHz. check_drift_ps is the change of the offset over the ten cycles less the change that the control voltage's movement explains (K_rel of the oscillator runs, through the control path's pole), which leaves the drift that the ring's own frequency error gives. check_offset_change_ps is the whole change. Most of it is the loop pulling the offset from 50 ps late to the zero-charge offset and past it.

| Figure | tt | ss | ff |
|---|---|---|---|
| band | 11 | 13 | 6 |
| vctrl_preset_v | 0.8122 | 0.9167 | 0.8706 |
| probe_error_pct | 0.0028 | 0.0077 | 0.0054 |
| check_drift_ps | 5.04 | -0.18 | 4.13 |
| check_offset_change_ps | -59.1 | -59.6 | -61.8 |

These are from the clean-clone run of the README's Results, with the KLU solver and the search's shorter trials (Closed-loop run time and the two runs, CPU). The run before those changes gave check_drift_ps 0.96, -4.78 and 14.70 ps, so on the same circuit the drift moved by up to 10.6 ps with the solver (and the preset's control voltage, 0.1 mV higher at ff).

The drift limit is 50 ps at every corner. A drift of 50 ps over the nine feedback periods between the first and last judged edge is a frequency error of 0.028 %.
