# Bias filter start in ring runs

The bias feeds the ring's fixed current from the mirror M25 (m=102), whose gate prf sits behind the filter R4 and R5 (two res_high_po of 250 um, about 480 kohm through prm) from the diode node pr. With fast low the filter's time constant is about 8 us. A settled bias carries no DC current through the filter, so prf equals pr. A ring run that starts from an operating point gets that state only if the operating point converged. Where ngspice falls back to its transient operating point, prf is left wherever the fallback's ramp left it, and the run keeps that offset for its whole length, because the filter is far slower than any ring run. 0.5 to 1 mV on prf moves the ring current by 0.3 to 0.7 %.

## Failure: tuning bench at ff with passives high

At ff with passives high (1.89 V, -40 C, RES=high CAP=high), on commit 8c41fb0, the tuning bench's sweep at 1.15 V failed dynamic gmin, true gmin and source stepping and fell back to the transient operating point. prf started 54.08 mV above pr (0.620061 against 0.565982 V), which held the ring current low for the whole sweep. Band 15 read 1058.4 MHz at 1.15 V against 1249.6 MHz with the bias's fast input held high through the operating point, and the overlap 14.41 % against 30.98 %. Nothing was printed to say so (`python3 bench/crossings.py --crossing ff_passives_high --bench tuning tuning_held --jobs 2`, schematic). The bench's four other operating points converged, three of them only by source stepping and one by true gmin stepping.

The fix is a check that every ring bench makes after each operating point, in bench/bias_filter.py.

## The check

`bias_filter.offsets` reads every "Initial Transient Solution" that a run printed, in a batch run or a session, and gives prf less pr at each one for the bias instance of the deck (xbias, or xcore.xbias in the loop's core decks). `bias_filter.settled` wraps a run:

1. The run is made as it stands. If the largest offset of its operating points is within 1 mV, it is kept.
2. Otherwise it is made again with `.ic` lines that put prm and prf at pr, taken from its operating point with the least offset, and checked again.
3. A run still over 1 mV fails, with both offsets in the message. The bench then prints no figure.

A run that printed no operating point, or one that lacks either node, or one with a line that cannot be read, fails. A deck without the filter (tuning.py's bench mirror without the bias cell, or the loop's bias stand-in) is not checked.

The tolerance is 1 mV, the phases bench's former limit: over 1 mV the ring current moves by more than 0.7 %, and a converged operating point gives 0.000 to 0.001 mV in every run below (ngspice prints the nodes to 1 uV).

The rerun holds prm and prf with `.ic` rather than starting them with a `.nodeset`. An initial condition holds its node through the whole operating point, gmin and source stepping included, and is released at the first time point. The `.nodeset` only starts the iteration, and at ff with passives high the 1.15 V sweep with a `.nodeset` of prm and prf at pr fell back to the transient operating point again with prf 54.08 mV off, while the same deck with the `.ic` converged by source stepping with prf at pr. Holding fast high through the operating point and the ring's start, as the crossings' held variant does, would change every run's inputs and time points and add the charge of fast's fall. The rerun costs a run only where the start is off, and leaves every settled run as it was.

A session (the start-up bench's paused runs, the phases bench's judged runs, the oscillator's held-voltage runs) is checked on the batch that holds its operating point. A start over the tolerance closes the session and opens it again with the `.ic` lines, and the batch is made again there.

| Bench or runs | Runs checked |
|---|---|
| tuning | the three sweeps (0.55 V; 0.85 and 1.15 V; the slope levels) |
| ring_start | the forced and latched cases in bands 0 and 15, and the bias's power-up |
| divider | the forced-state run and the oscillator run that give the fastest ring |
| phases | the band survey and every head of the judged runs |
| jitter | the coarse and fine ring runs, the control path's two transients and the kicked rings |
| model/fit.py | every ring_levels run (the model bench's and the loop's fits) and the control path's transients |
| pump | the forced state and the held-voltage oscillator runs of the band search |
| bench/oscillator.py | vco_frequency and its forced states (the loop's preset and oscillator runs, the band drift sweep), forced_states, Held |

Every bench that prints figures also prints `bias_filter_offset_mv`, the largest offset that a kept run started from, `bias_filter_reruns`, and a comment line for each run made again with the offset it started from. The control-path bench prints them too.

The loop bench's core runs (the probe, the ten cycles and the settling run, made by closed_loop.simulate) are checked the same way against the start they set on purpose (below). The zero-charge run has no ring. The jitter bench's .noise runs hold the ring's nodes and its supply node with sources and take a DC operating point that prints no node voltages, so they are not checked.

## The ring's start

A converged operating point puts prf at pr with the ring in its forced state (en low). When en rises the ring draws its running current, its supply node ib_ring falls by 40 to 60 mV, and the gate-drain capacitance of M25 carries about 1.6 % of that step onto prf. prf then runs about 0.9 mV below pr and creeps back through the filter over some 6 us. The ring runs 0.3 % fast at first and slows as the kick decays.

An open-loop run of the loop bench's core at tt (band 12, 0.8375 V, the pump enabled and the detector held reset, 600 ns, the ten cycles' deck with the detector's enable held low; design runs, not in the tree) shows it:

| Start | prf less pr, 10 ns after en (mV) | the same at 490 ns (mV) | ring at 10 ns (MHz) | ring at 490 ns (MHz) |
|---|---|---|---|---|
| prf at pr | -0.965 | -0.887 | 802.61 | 802.38 |
| prf 0.968 mV above pr | -0.001 | -0.002 | 800.03 | 799.98 |

The first row's 0.23 MHz over 480 ns is 0.0125 % of frequency over the ten cycles' 200 ns, about 12 ps of offset that the control voltage does not explain. With prf lifted by the kick the ring holds within the run's own resolution (0.005 % over 40 ns). The same kick read -0.92, -0.80 and -0.87 mV at tt, ss and ff with tt's band and control voltage.

The other ring benches keep the kick. It stays within the 1 mV tolerance at every corner, and each of their figures is taken within a few hundred nanoseconds of the start, where the kick has not moved.

The loop bench cannot. Its oscillator runs at vmid for the band search start plain and give the kick: the mean of prf less pr over their counted periods (bias_filter.running). The runs for the control voltage, the probe and the ten cycles then start prf lifted by the kick at their own control voltage, taken on the line through the nearest two kicks measured in the chosen band (oscillator.ring_lift), because the kick moves by about 0.3 mV over 0.1 V of vctrl. The operating point is checked against that lift. A run left more than 0.1 mV from its running value over its counted periods is made again with its lift corrected by that offset, and fails a second time. 0.1 mV moves the ring current by about 0.06 %, and its decay over the ten cycles moves the offset by under 0.5 ps. The bench prints the lift (bias_filter_lift_mv), the largest offset of the kept oscillator runs (bias_filter_search_mv), the probe's (bias_filter_probe_mv) and the ten cycles' over their first and last judged cycle (bias_filter_running_first_mv and bias_filter_running_last_mv), each from prf's running value, and fails over 0.1 mV.

## Runs

Every figure is from the schematic. `signoff sim signoff/pll.toml BENCH --corner CORNER --out build/signoff/BENCH_CORNER -j 1` (with `--samples 0` for phases) made each run on this change. The committed tree's CPU is from the same command on an export of commit 8c41fb0 on the same machine, at the same time, and from the README's table (CI, every core loaded).

| Bench | Corner | Figures | bias_filter_offset_mv | Reruns | CPU (s) | Committed tree, this machine (s) | README (s) |
|---|---|---|---|---|---|---|---|
| tuning | tt | low 347.456, high 1221.213 MHz, overlap 29.602 % | 0.0000 | 0 | 100.4 | 108.3 | 160 |
| tuning | ss | low 265.775, high 1001.787 MHz, overlap 27.144 % | 0.0000 | 0 | 101.5 | not run | 175 |
| tuning | ff | low 458.995, high 1495.722 MHz, overlap 31.692 % | 0.0010 | 0 | 124.1 | not run | 205 |
| ring_start | tt | start_ns_worst 1.333 | 0.0000 | 0 | 40.1 | 40.7 | 62 |
| ring_start | ss | start_ns_worst 1.763 | 0.0000 | 0 | 42.9 | not run | 72 |
| ring_start | ff | start_ns_worst 1.012 | 0.0010 | 0 | 48.1 | not run | 82 |
| divider | tt | errors 0, fastest ring 1227.25 MHz | -0.0010 | 0 | 66.7 | 67.8 | 116 |
| divider | ss | errors 0, fastest ring 1007.06 MHz | -0.0010 | 0 | 63.9 | not run | 108 |
| divider | ff | errors 0, fastest ring 1502.34 MHz | -0.0010 | 0 | 79.8 | not run | 129 |
| phases | tt | spacing_error_ps 0.156 at 800.048 MHz | -0.0010 | 0 | 25.0 | 27.5 | 41 to 64 |
| jitter | tt | rj_ps 7.552 | 0.0000 | 0 | 153.1 | 159.5 | 310 |

Every operating point of these runs converged and no run was made again. Every figure at tt is the committed tree's on this machine to the last digit printed, and every figure at ss and ff is the README's. The CPU at tt is within the machine's spread of the committed tree's, and the machine runs these benches in about 0.5 to 0.65 of CI's CPU.

At ff with passives high, `python3 bench/crossings.py --crossing ff_passives_high --bench tuning tuning_held --jobs 2` gave:

| Run | low_mhz | high_mhz | overlap_pct | step_max_pct | bias_filter_offset_mv | Reruns | CPU (s) |
|---|---|---|---|---|---|---|---|
| tuning, commit 8c41fb0 | 292.973 | 1058.38 | 14.412 | 11.727 | not printed | none | 142 |
| tuning held, commit 8c41fb0 | 293.101 | 1249.57 | 30.975 | 11.727 | not printed | none | 144 |
| tuning, this change | 292.973 | 1249.43 | 30.986 | 11.727 | 0.0010 | 1 (started +54.079 mV) | 192 |
| tuning held, this change | 293.101 | 1249.57 | 30.975 | 11.727 | 0.0000 | 0 | 122 |

The rerun of the 0.85 and 1.15 V sweep converged by source stepping and started with prf at pr. Every frequency of the plain bench then lies within 0.046 % of the held bench's, and every frequency away from 1.15 V is as before within 0.002 %. The rerun added about 50 s of CPU to that run.

Not run with this change: the tuning bench's other crossings, the start-up, divider, phases and jitter benches at the corners not in the table, the phases bench's mismatch samples, and the model, pump and loop benches.
