# Closed-loop run time and the two runs

The full transistor loop (bias, detector, pump, filter, ring, eight phase buffers with their lane loads, prescaler and counters, about 700 devices) was timed first over 200 ns at tt. The deck made by the first loop bench with `--mode whole --band 10 --vctrl 0.90 --stop 2e-7` took 357 s of CPU on one thread (`time ngspice -b loop.sp`: 5 min 57 s user), at an average step of about 20 ps against the 25 ps limit. Settling from the 1 ns start and 20 judged cycles on transistors alone would take over an hour a corner, so the loop bench uses the specification's two runs at every corner:

- The settling run keeps the bias, detector, pump and loop filter as transistors and replaces the oscillator and the divider by models fitted at that corner. It gives lock_error_ps and the settled offset.
- Ten reference cycles on transistors alone start in lock, at the control voltage of the oscillator runs, 50 ps later than the detector and pump's zero-charge offset. They give count_errors, sign_errors and power_mw.

The whole transistor loop is no longer a mode of the bench.

## Parts of the bench

| Part | Runs | Length |
|---|---|---|
| search | 7 oscillator runs (four search trials, the next faster code, 0.1 V either side, one at the straight line's answer) and one secant step; a control-voltage run whose ring gate filter runs over 0.1 mV from its running value is made again (doc/notes/bias-filter-start.md) | the search's trials and the next faster code 8 periods, the control-voltage runs 16 periods, from 6 ns at a 25 ps largest step |
| control path | bench/control_path.py: a 10 mV step on the ring at the control voltage, and the same run without it, side by side | 59 ns each |
| probe | the whole core, detector held reset, to the fall of the first feedback pulse | about 56 ns at 25 ps |
| zero charge | bias, detector and pump on transistors, eleven reference cycles, at tight numerics and again at the ten cycles' own | 226 ns each |
| settling | fitted oscillator and divider, 1 ns late start, 1.2 us to settle and 20 judged cycles | 1.62 us, tight truncation error, 1 ns largest step |
| check | the whole core, ten reference cycles in lock, 200 ps from the zero-charge offset | about 234 ns at 25 ps |
| fit | model/fit.py's `fit_band` in the loop's band: the band's ring at seven control levels, pump sweeps and tail, the detector's coarse pass, divider, bias, port, and the charge deck at 0.55, 0.85 and 1.15 V and the loop's control voltage | seven ring transients of about 15 to 20 ns, four charge levels of 16 reference cycles, the full fit's other runs |

After the search, the control path's two transients and the probe run side by side, and then three threads, each with its own folders and one ngspice run at a time: the tight zero-charge run and the ten cycles; the settling run and the zero-charge run at the ten cycles' numerics; and the fit. The ten cycles set the bench's wall time, and the fit no longer waits for the settling run. Each part's CPU is that of its own ngspice runs (bench/sim.py reaps each run with wait4), and cpu_s is the whole bench's.
| model | the real-number models in Icarus, started from each run's state (Model agreement in the loop bench) | a few short runs to trim the ring, 200 cycles for the static offset and the compared cycles, for each run |

The settling run has no ring, so its step follows the detector's and pump's edges. At the default truncation error the settled offset moved with the largest step, so the run uses trtol 1 and reltol 1e-4 and a 1 ns largest step. Design runs of the tt settling deck (1.44 us, CPU from `time ngspice -b`):

| Truncation error | Largest step | Settled offset (ps) | Spread of the last 20 (ps) | CPU (s) |
|---|---|---|---|---|
| default | 25 ps | -34.18 | 0.74 | 178 |
| default | 50 ps | -36.94 | 0.67 | 98 |
| default | 200 ps | -40.57 | 10.0 | 38 |
| trtol 1, reltol 1e-4 | 100 ps | -32.86 | 0.56 | 136 |
| trtol 1, reltol 1e-4 | 200 ps | -32.83 | 0.55 | 132 |
| trtol 1, reltol 1e-4 | 400 ps | -32.83 | 0.47 | 107 |
| trtol 1, reltol 1e-4 | 1 ns | -32.84 | 0.50 | 105 |

The settling run lies within 5 ps of its settled offset after 0.7 us at tt, 0.98 us at ss and 0.8 us at ff, so it runs 1.2 us before its 20 judged cycles. The bench fails unless each of the last 20 cycles lies within 5 ps of their mean offset. A frequency to 0.05 % needs no more than the 16 periods that each oscillator run counts once the band plates no longer drift (Ten-cycle run off frequency, and doc/notes/ring-band-plates.md); a 300 ns run of the same deck was checked against them once, with the plates floating and started in their running state.

## CPU

The bench's own `*_cpu_s` in the clean-clone CI of commit 972904b, every core of the machine busy with the other benches, with the three threads above. The zero-charge runs count in the check's part and the settling run's, and the fit's charge runs in the fit's.

| Part (s) | tt | ss | ff |
|---|---|---|---|
| search | 121.9 | 132.2 | 194.8 |
| control path | 100.3 | 84.9 | 82.2 |
| probe | 77.7 | 64.9 | 119.1 |
| check, with the tight zero-charge run | 260.1 | 221.8 | 385.5 |
| settling, with its probe and the zero-charge run at the ten cycles' numerics | 161.0 | 157.1 | 187.2 |
| fit | 153.2 | 151.8 | 184.0 |
| model | 4.4 | 4.8 | 4.7 |
| total (cpu_s) | 878.7 | 817.6 | 1157.9 |
| wall time | 773 | 719 | 1074 |

At ff the search ended 380 s after the start, with twice its CPU in wall time, because at the start of the CI every bench competes for the cores; the ten cycles then took 447 s. The same bench at tt on a quieter machine (a design run) took 281 s of wall time against 368 s with the fit after the settling run and the forced-state runs.

The bench's own `*_cpu_s` in the clean-clone CI of commit f72cc75, every core of the machine busy with the other benches, with the two threads above. The zero-charge runs count in the check's part and the settling run's, and the fit's charge runs (74, 69 and 75 s) in the fit's.

| Part (s) | tt | ss | ff |
|---|---|---|---|
| search | 126.0 | 94.0 | 187.2 |
| control path | 73.3 | 87.3 | 72.6 |
| probe | 73.3 | 62.9 | 93.0 |
| check, with the tight zero-charge run | 289.6 | 207.5 | 404.4 |
| settling, with its probe and the zero-charge run at the ten cycles' numerics | 167.2 | 165.4 | 217.2 |
| fit | 197.5 | 189.3 | 194.6 |
| model | 6.2 | 5.1 | 6.9 |
| total (cpu_s) | 933.3 | 811.7 | 1176.4 |
| wall time | 919 | 888 | 1071 |

With the fit in a third thread, the clean-clone CI of commit 1e04853 had taken 1149, 1016 and 1455 s of CPU and 905, 770 and 1183 s of wall time.

The same bench alone on the machine took 908 s of CPU at ff (`signoff sim signoff/pll.toml loop --corner ff`, design run), so a full CI costs it about 1.6 times its CPU. The fit's charge deck adds about 90 s, and the ten cycles' 200 ps start none.

Earlier, before the models carried the measured charge, three changes took ff from 1174 to 1306 s on loaded runs down to 812 s:

- Every ring deck and core deck uses the KLU solver, which takes about 40 % less CPU than ngspice's default sparse solver on these decks. The settling run's lock error moved by under 0.04 ps (32.95 to 32.92 ps at tt), the zero-charge offsets by under 0.05 ps, and the ten cycles' drift, which depends on the run's numerics, from 0.96, -4.78 and 14.70 ps to 5.04, -0.18 and 4.13 ps at tt, ss and ff.
- At ff each operating point of a ring deck converges only through gmin stepping and took about 20 s (Ring decks without an operating point at ff). The operating point of one run now starts the next like run's iteration through .nodeset lines: each oscillator run starts from the one nearest in control voltage, the probe's ring and bias from the oscillator run nearest the loop's control voltage, the ten cycles from the probe, and the fit's ring deck from the control path's run in the same band. A nodeset only starts the iteration; the operating point found is the circuit's own. The forced-state runs that once gave these points, and the initial conditions of the floating band plates, are gone with the plates' holds.
- The band search's trials and the next faster code count 8 periods instead of 16, since they only decide a band. The bench prints search_margin_pct, the least distance of a trial from the target or between the final two codes' distances to it, and counts every trial again over 16 periods when it is under 0.2 %. It read 2.01, 2.20 and 1.32 % at tt, ss and ff. The three runs that set the control voltage still count 16 periods.

At that time the ff total lay 388 s under the 1200 s allowed. Of the fit, the ring takes 37 to 43 s and the detector's coarse pass 29 to 34 s. The full fit (450 to 550 s) would bring ff to about 1250 s, so the bench fits the loop's band alone, takes the control path's pole from its own run and the detector's window from the coarse pass (Fitted parameters of the real-number models, One band).

The first bench spent 696 s in oscillator runs, 236 s in the open-loop probe, 588 s settling and 438 s in the ten cycles at tt, about 50 minutes a corner.
