# Jitter bench CPU time

The first complete version of the jitter bench took 353 s of CPU at tt, 355 s at ss and 506 s at ff (`signoff sim signoff/pll.toml jitter --corner c`), against an aim of 400 s a corner, which matters because the planted fault of the ring mirror's filter reruns the bench at every corner. By the run folders' times the ff run spent about 160 s finding the band (all 16 bands at vmid in one ring run, 5.5 periods each at the fast corner's short step), 185 s in the kicked ring (28 kicks), 105 s in the control-path step, 40 s in the detector run of the model fit (22 reference cycles) and 50 s in the ring's .noise.

The band is now found in two shorter ring runs: bands 0, 5, 10 and 15 first, then only the bands between the highest of them at or below 800 MHz and the next (bench/jitter.py, bracket and choose_band, which keep model/fit.py's choice of the nearer of the two bands around the target). The kicked ring takes 24 kicks, the detector runs five reference cycles of model/fit.py's own deck (two to settle, three read), and the .noise sweeps take 8 points a decade. The ff run then took 383 s of CPU with rj_ps 5.607 ps against 5.604 ps before (schematic, estimate), on a machine running eight or more simulations at once. At ss, after the phase buffers' tap loads changed, band 10 ran slower than model/fit.py's period guess and the coarse run failed with "2 edges after 4.33079e-08 s, fewer than 3". The coarse slots now take 1.3 times the guess, and the fine slots 1.15 times the period interpolated between the coarse bands around them (fine_periods). The bench as it stands (with those slots, the .nodeset start of the ring start point note, the pump sweep to 10 GHz) took 234 s at tt, 235 s at ss and 285 s at ff.

## Runs side by side

By its run folders' times the bench at tt spent 8 s in the pump's static run, 24 s and 17 s in the two ring runs, 96 s in the control-path step, 12 s in the detector, 16 s in the divider, 86 s in the kicked ring and 22 s in the .noise runs, one after the other. It now runs them two at a time (JITTER_JOBS=2 in signoff/pll.toml, through model/fit.py's Runs queue), each in its own folder with one ngspice thread, and cpu_s still counts every run. The pump, detector and divider run beside the band search. The stepped and held runs of the control-path step are two processes, whose waveforms are exactly those of the paired deck, and each ends 30 ns after the step instead of 45. The 24 kicks are shared between two runs of 12 that start alike (kick fit note). The ring's .noise starts as soon as the first kick run is done, and the port, pump, filter and control-current runs fill the other thread. The estimate line "estimate runs" gives each run's CPU.

The control-path and kick changes move the figures a little. Cut to 30 ns after the step, the earlier 45 ns runs gave poles 0.06 % lower at tt, 0.5 % lower at ss and 0.04 % higher at ff, and held frequencies 0.06, 0.12 and 0.02 MHz lower. To judge the kicks against their own reproducibility, the earlier single kick run was repeated with the sign of every kick reversed, which moved rj_ps by +0.012 ps at tt and +0.020 ps at ss and ring_ps by 4 and 6 %. Shared between two runs, with the control path as before, the kicks moved rj_ps by +0.001 ps at both corners and ring_ps by 0.000 and +0.004 ps. Both comparisons rerun only the changed runs in a copy of a bench folder. The ISF's mean moved further than its rms (-0.176 to -0.160 ps/fC at ss), because a single kick's fitted step changes by up to 0.15 ps/fC at ss when the same edges are fitted over a different span. The mean sets only the ring's flicker term, which the loop suppresses below its bandwidth.

`signoff sim signoff/pll.toml jitter --corner c`, one bench at a time, before (commit 40a59f9) and after. Every block is a schematic and every jitter figure an estimate. Other simulations shared the machine (load average 2 to 6), which moves CPU seconds by up to a third. For example the two kick runs together took 81 to 124 s of CPU at tt in four runs. An earlier tt run before the change, on a quieter machine, took 281 s of wall and 274 s of CPU.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| wall (s) | 254 | 157 | 238 | 128 | 288 | 176 |
| cpu_s | 250.8 | 283.6 | 234.6 | 232.2 | 284.9 | 313.2 |
| rj_ps | 7.002 | 7.003 | 8.336 | 8.340 | 5.422 | 5.423 |
| ring_ps | 1.376 | 1.377 | 1.676 | 1.680 | 1.163 | 1.168 |
| bias_ps | 6.542 | 6.542 | 7.799 | 7.801 | 5.046 | 5.046 |
| pump_ps | 0.610 | 0.610 | 0.743 | 0.744 | 0.479 | 0.479 |
| filter_ps | 1.961 | 1.961 | 2.280 | 2.281 | 1.495 | 1.495 |
| reference_ps | 0.321 | 0.321 | 0.288 | 0.288 | 0.337 | 0.336 |
| divider_pfd_ps | 0.140 | 0.140 | 0.164 | 0.164 | 0.112 | 0.112 |
| band, vctrl (V) | 11, 0.8160 | 11, 0.8162 | 13, 0.9207 | 13, 0.9210 | 6, 0.8711 | 6, 0.8711 |

The wall time falls by 38 to 46 %. What remains is mostly one chain of runs: the two ring runs, the control-path step, the kick runs and the ring's .noise, each waiting for the one before it.
