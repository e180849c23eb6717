# Fitted parameters of the real-number models

model/fit.py makes the block runs that the real-number models are fitted to, at the corner being run, and writes one JSON file in the form that model/sv_params.py reads. Every run takes its models and cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST inside a bench, through bench/sim.py, or from the kit and build/cells outside one. `fit(where, jobs=1)` returns the parameters as a dict. `CORNER=c python3 model/fit.py [--jobs N] [--out FILE]` writes fit_c.json in the run folder, prints the main figures and `cpu_s`, and exits non-zero when a run or a fit fails. `fit_band` (`--band B --vctrl V [--pole HZ] [--frequency HZ]`) fits the ring in one band alone for the loop bench (One band, below).

## Block runs

| Key | Run | Definition |
|---|---|---|
| ring.frequency_hz | ring with the bias cell, phase buffers, lane loads, wire estimates, the prescaler on tap 0 and tap dummies on the others, as in the tuning bench; one transient for each control level, stepping through the 16 bands | mean frequency of the four differential pairs, both edges, over three periods after 2.5 periods of settling in each band slot, on the grid 0.45, 0.55, 0.70, 0.85, 1.00, 1.15, 1.25 V |
| ring.pole_hz | bench/control_path.py at the lock point | first-order lag of vctrl to frequency with the measured path's delay at low frequency (ring control path note) |
| ring.start_s | the 0.85 V ring run, band 0 | en at mid-swing to the first zero crossing of ph0 - ph4 |
| bias.vmid_v | bias operating point, en high, fast low | vmid |
| bias.start_s | bias transient, en and fast rising together, 1 ns largest step | en to the ring current within 1 % of its operating point |
| bias.fast_error | the same run, fast falling after a 2 us bias wait | relative error of the ring current, extrapolated back to the fall from an exponential fitted 0.2 to 12.2 us after it |
| bias.slow_tau_s | the same fit | time constant of that error's decay (the ring mirror's gate filter) |
| pump.up_a, down_a | DC sweeps of the held output, 0.45 to 1.25 V in 50 mV steps, pump biased by the bias cell | current into out with up on, and out of it with dn on |
| pump.tail_fraction | 1 ns up and dn pulses from 50 ohm, 50 ps edges, output held at 0.55, 0.85 and 1.15 V | charge 5 to 20 ns after the pulse over the charge up to 5 ns after it, idle current removed; the largest magnitude of the six (the command line prints it with its sign as tail_signed_pct, negative against the pulse) |
| pump.preset_ohm | DC sweep with preset high | slope resistance from out where the preset current crosses zero, the switch and the bias's vmid source together, because the bias model gives vmid as an ideal voltage |
| pump.leak_a | DC sweep, enabled and idle | current into out at vmid |
| pfd.reset_s | detector from 50 ohm, 100 ps sources, loaded by the pump, fb 0.2 to 0.5 ns late | width of dn, the later output, at mid-swing |
| pfd.delay_s | the same run, fb 0.2 to 2.1 ns late | ref to up and fb to dn at mid-swing, mean |
| pfd.window_s | fb slipping 100 ps a cycle, then 12.5 ps a cycle around the coarse threshold | up pulse width midway between the last cycle with pe low and the first with pe high, read 2.5 ns before the next reference edge |
| divider.latency_s | prescaler and counters at N = 16 from an 800 MHz clock through a tap-sized inverter, fb loaded by an inverter | rising clock edge at the prescaler to fb rising; the clock edge is the last one before the prescaler's output edge that precedes fb |
| filter | the loop_filter subcircuit of $SIGNOFF_NETLIST | MIM and res_high_po values by the kit's equations (model/loop_filter.py) with the corner's parameters read from the model lines; half of each resistor's substrate capacitance added at each end; pll_core's wire estimates on the filter's nets added to C1 and C3 |
| filter.port_f | ring at the lock point's vctrl, en low, supply node held at 1.35 V | vctrl input capacitance at 1 MHz |

The lock point is the band that the band search keeps at vmid for 800 MHz in the fitted table, and the control voltage that gives 800 MHz in it by linear interpolation.

## Detector and pump charge

bench/pump_charge.sp holds the pump's output at each level and steps the feedback offset once a reference cycle, with the bias, detector and pump as in pll_core, the core's wire estimates, ref from 50 ohm with 100 ps edges, and fb from 50 ohm with a tanh edge of the counters' 20 to 80 % rise. A coarse pass runs -300, -150, -60, 0, 60, 150 and 300 ps after a warm-up cycle, then a dense pass runs seven offsets 15 ps apart around the coarse pass's zero. The charge of each cycle is that into the held output over the period centred on its reference edge. model/pump_charge.py runs the deck and builds the models' curve at each level from the dense pass and the coarse cycles more than 10 ps outside its span.

| Key | Run | Definition |
|---|---|---|
| pump.charge.vctrl_v | the deck at 0.55, 0.85 and 1.15 V and at the lock point's control voltage (left out within 20 mV of a fixed level), in two runs side by side | the held levels |
| pump.charge.width_s, charge_c | the same runs, feedback rise from the divider run (fb_rise, below) or, in the loop bench, from its probe of the core | each cycle's offset plus pfd.skew_s, and its charge |
| pfd.skew_s | the detector's coarse run | fb to dn less ref to up, mean |
| divider fb_rise (not a parameter) | the divider run | mean 20 to 80 % rise of fb into its load |

The divider run loads fb with 10 fF and an inverter (1.26/0.65 um), lighter than the detector's input. With the counters' buffered output stage its fb_rise was 44.22 ps at tt, against 44.45 ps in the pump bench's run of the counters with the detector's input on fb (a design run of model/fit.py's divider at tt, and `signoff sim signoff/pll.toml pump --corner tt`, schematic), so the fit's feedback rise stays the counters' measured edge.

The fit then runs the detector and pump models at each level on the same offsets, each pass after its warm-up cycle (model/sv/charge_harness.sv in Icarus), and prints the largest difference from the transistors' charge as charge_error_fc and as charge_error_pct, a share of the transistors' charge 100 ps past the zero-charge offset (the least over the levels). tests/test_pump_charge.py gives the check a known curve, which the models carry within 0.05 fC, and reads a doubled pump and swapped up and down as 50 % or more.

## Results

Schematic, `CORNER=c python3 model/fit.py`, one run a corner (tt with `--jobs 3`, ss and ff with one job).

| Figure | tt | ss | ff |
|---|---|---|---|
| lock band, vctrl (V) | 10, 0.903 | 13, 0.889 | 5, 0.928 |
| ring.pole_hz (MHz) | 82.3 | 59.9 | 116.1 |
| ring.start_s (ps) | 285 | 343 | 243 |
| ring, band 0 at 0.45 V (MHz) | 331.7 | 252.5 | 451.0 |
| ring, band 15 at 1.25 V (MHz) | 1432.6 | 1163.2 | 1769.5 |
| bias.vmid_v | 0.8501 | 0.8077 | 0.8927 |
| bias.start_s (us) | 0.757 | 1.001 | 0.594 |
| bias.fast_error | +5.3e-4 | +4.7e-4 | +6.0e-4 |
| bias.slow_tau_s (us) | 5.49 | 6.04 | 4.91 |
| pump.up_a at 0.55, 0.85, 1.15 V (uA) | 96.5, 98.9, 99.3 | 77.9, 79.4, 79.7 | 120.5, 123.8, 124.7 |
| pump.down_a at 0.55, 0.85, 1.15 V (uA) | 96.5, 98.8, 99.2 | 77.8, 79.4, 79.6 | 120.5, 123.8, 124.6 |
| pump.tail_fraction (sign against or with the pulse) | 6.9e-4 (against) | 8.2e-4 (with) | 1.6e-3 (against) |
| pump.preset_ohm (kohm) | 7.02 | 8.78 | 5.18 |
| pump.leak_a (pA) | +0.6 | -13.4 | +0.6 |
| pfd.reset_s (ps) | 245 | 313 | 195 |
| pfd.delay_s (ps) | 296 | 378 | 236 |
| pfd.window_s (ps) | 1153 | 1682 | 793 |
| divider.latency_s (ps) | 634 | 832 | 507 |
| filter.c1_f (pF) | 3.358 | 3.768 | 2.969 |
| filter.c2_f (pF) | 55.80 | 62.61 | 49.35 |
| filter.c3_f (pF) | 0.743 | 0.836 | 0.655 |
| filter.r2_ohm (kohm) | 3.993 | 4.708 | 3.342 |
| filter.r3_ohm (kohm) | 16.53 | 19.54 | 13.81 |
| filter.port_f (fF) | 19.4 | 19.7 | 18.9 |

The tail is under 0.2 % of a pulse's charge at every corner once the pump has settled, and at tt and ff it flows against the pulse. The models read tail_fraction as a share in the pulse's direction, so the fit writes its magnitude.

The ring table agrees with the tuning bench at tt to 0.05 % (band 10: 617.6, 774.8 and 914.7 MHz at 0.55, 0.85 and 1.15 V against 617.6, 774.9 and 914.9 MHz). The pump currents follow the bias's 1 / R of res_high_po, 79 uA at ss and 124 uA at ff. The filter values at tt agree with the sized values of the loop filter note within the geometry's rounding, and tests/test_loop_filter.py checks the corner equations against ngspice at ss and ff to 0.02 %.

## CPU

CPU seconds of every ngspice run, on one thread each. With `--jobs N` the independent runs go side by side, each in its own folder with one thread; the CPU total stays the same.

| Runs | ss | ff |
|---|---|---|
| ring, 0.85 V (periods guessed) | 48 | 84 |
| ring, the other six levels (one process) | 297 | 311 |
| control path at the lock point | 44 | 61 |
| detector, two runs | 54 | 58 |
| divider | 13 | 14 |
| pump tail | 7 | 5 |
| pump sweeps, bias, port | 4 | 4 |
| total (cpu_s) | 467 | 537 |

At tt two runs of the same fit with three jobs took 460 and 561 s of CPU (3 min 21 s and 4 min 5 s of wall time) for identical figures, the difference being the load of the machine, and the ss fit inside a bench environment ($SIGNOFF_HEADER and $SIGNOFF_NETLIST set as signoff sets them) took 433 s with the same figures as the run above. Every run stayed under 10 minutes of CPU, against the 12 allowed. The ring table takes two thirds of it, because each of the 112 band slots needs five and a half periods at a step of 1/50 of the fastest period. These runs, and the loop bench's below, were made before the ring decks took the KLU solver (The model bench's table), which gives the same frequencies to round-off in about 40 % less CPU. tests/test_fit.py checks the pure-Python parts (lock point, slot frequency, first edge, pump sweeps and tail, detector cycles and window, divider latency, bias decay, filter and wire parsing) with known answers and garbled input.

## One band

The loop bench compares the model with transistor runs held in one band, and the 16-band table on seven levels is most of the full fit's CPU. `fit_band(where, band, vctrl, pole_hz=None, jobs=1, frequency_hz=None)` makes the full fit's block runs with three differences. The ring runs the one band at the seven levels of the grid in one ngspice process, 0.85 V first, so ring.start_s comes from that band at 0.85 V instead of band 0. Its slots are sized from the frequency that the loop bench measured in the band (frequency_hz, taken back to vmid by the guess's 1.2 /V), or from the guess when none is given. The detector runs its coarse pass only, so window_s has the coarse pass's 100 ps resolution, which a phase step never reads. The control path's pole is taken as given (the loop bench measures it at its own band and control voltage) or measured by bench/control_path.py when none is given, and the port capacitance is taken at the given vctrl.

Every other row of ring.frequency_hz is null. model/sv_params.py accepts a null row (at least one band must be fitted), writes each of its points as 0 with a comment line naming the bands, and the ring model refuses such a band: it counts a band assertion once on entering it and runs no edges until a fitted band is set. The step harness refuses it sooner, because the first period does not fit a ring of 0 Hz. model/loop.py's check of the fitted parameters accepts null rows, and its loop figures refuse a band whose row is null. `CORNER=c python3 model/fit.py --band B --vctrl V [--pole HZ] [--frequency HZ]` runs it alone.

CPU of each part inside the loop bench (`signoff sim signoff/pll.toml loop --corner c`, three corners side by side, schematic):

| Runs (s) | tt, band 11 | ss, band 13 | ff, band 6 |
|---|---|---|---|
| ring, seven levels | 49.3 | 36.8 | 64.3 |
| detector, coarse pass | 36.2 | 35.5 | 35.8 |
| divider | 15.2 | 16.6 | 15.3 |
| pump tail | 7.7 | 6.1 | 6.6 |
| pump sweeps, bias, port | 12.7 | 10.9 | 12.7 |
| total (fit_cpu_s) | 121.0 | 105.9 | 134.7 |

At ff each of the seven operating points of the ring deck converges only through true gmin stepping. In design runs (`CORNER=c SIGNOFF_DIR=DIR python3 model/fit.py --band B --vctrl V --pole P`, slots from the guess, both detector passes) the rows agreed with the same band of the full fit's table within 0.08 % at every corner, and slots sized from the measured frequency moved the ff row by under 0.005 % while the detector's coarse window lay 44 ps above the fine one (837 against 793 ps). tests/test_fit.py checks the one-band schedule, deck and parsing, the coarse detector, the row's checks and the assembled parameters, and tests/test_sv_params.py the null rows and the ring model's refusal.

## The model bench's table

The model bench (bench/model.py) does not need the full table. Its lock runs read a band's row only where the band search or the locked loop takes vctrl, and its loop figures read the rows of the bands where runs lock. `fit_details(where, jobs, targets, runs, measured)` with the bench's targets (N x 50 MHz for N = 12 to 16, and at ss and ff the edge case as a pair (band, over)) therefore runs the ring only where a search may go, in three steps.

1. A probe runs bands 0 and 15 at 0.85 V with the guessed periods. In the full tables of the three corners the period is linear in the band code to within 1 % at every level (the band capacitors are binary weighted), so the two give every band's period at 0.85 V, and with a relative gain of 0.65 /V its frequency at vmid within 0.6 %. The probe only sizes slots and estimates; ring.start_s comes from its band 0, as in the full table.
2. The band search of rtl/band_search.sv is followed in Python (`search_bands`) towards each target and towards 800 MHz. A trial keeps its bit when the band runs at most at the target, and the final choice takes the nearer of the code found and the next. A trial within 2.5 % of the target (3.5 % on the probe's estimates) or a final choice whose two distances differ by under 2.2 counts of 256 is followed both ways, because a count is off by under one edge. The bands visited on the estimates are run around vmid first, with the window of each band that a search keeps outright on them, and the search is then repeated on the measured frequencies until every band it visits has been run (`ring_plan`, `plan_runs`).
3. Every band that a search may keep gets the rest of its window, and the rows are written (`fill_rows`).

| Band | Levels run | Other grid points written |
|---|---|---|
| kept by a search | 0.55 to 1.15 V | 0.45 and 1.25 V extend the window's end segments linearly |
| visited only | the grid points around vmid, from 5 mV under it (50 mV for the first trial, code 8) | the nearest kept band's row, scaled at the band's nearest level run |
| never visited | none | null, written as 0 Hz; the ring model refuses the band and runs no edges in it |

The bench writes the parameters to params.json and the models' data file to model.params in its folder, whose first comment line names the bands of each kind, for example at tt: bands 6 7 9 10 11 over the window, bands 4 5 8 12 at 0.70, 0.85 and 1.00 V, bands 0 to 3 and 13 to 15 not run. The lock runs then check themselves: a run that counts a band assertion (a band without a row) or locks in a band not run over the window for it fails the bench.

The written points cannot change a figure, because no run reads them. In lock runs of the models on the baseline's full tables (below) with the assertion traced, vctrl stayed within 0.5 mV under vmid in every trial after the first, the first trial started 6.2, 20.7 and 0.7 mV under vmid at tt, ss and ff, and the locked loops stayed within 0.745 to 0.993 V. The same lock runs on those tables cut to the points above and filled as above gave identical lock times, bands, control voltages, frequencies and flags at every N and edge case at all three corners.

### Slots

The bench's slots (`SHORT`) start the first band 3 ns after the ring's enable and last 2.2 periods, 5 % over the probe's period times the shape of the corners' tables (1.39 times the period at vmid at 0.45 V, 0.83 times at 1.25 V). The first crossing of each of the eight edge series after the band switch is dropped, because the period that it starts is off by up to 11 %, and the next period of each series that holds one is averaged, two or three of the eight. A band run this way agreed with the full table within 0.04 % rms and 0.12 % at worst, the worst being the first band of a level and bands reached by a switch of three bits. The full fit and `fit_band` keep their own slots (`FULL`).

Every ring deck uses the KLU solver, which took 38 % less CPU than the sparse solver on a deck of nine bands at tt and gave the same frequencies to the printed digit. Each level is its own run, started from the probe's operating point through .nodeset.

### Held cases

The three levels nearest a held vctrl are 0.75 V, 0.95 V and the end on its side of their middle. Each temperature and supply extreme runs the bands where a search may lock at 0.75 and 0.95 V, in slots 10 % over the corner's periods (the ring ran up to 9 % slower at 105 C and 1.71 V than at ff), then each band at the end that its N needs, from the linear estimate between the two (both ends within 5 mV of 0.85 V; the estimate lay within 2.1 mV of the held vctrl wherever that was within 60 mV of the middle). The bandwidth, margin and vctrl come from the same quadratic through the same three levels as before, and the bench fails if a held vctrl's three nearest levels were not all run. The corner's operating point, scaled by the supply, starts the first run of an extreme, because unscaled it fell back to true gmin stepping (3 s a level), and that run's own point starts the second.

### Runs side by side

One queue (`Runs`) of FIT_JOBS workers (4 in signoff/pll.toml) takes every run. A run starts once the runs whose results it takes are done, and of the runs ready the first by priority and then by the order of adding starts: the bias, the ring's probe and the divider first, then the ring runs and the control path's transients as soon as they are planned, then the other block runs, the Verilator build of the lock harness and the held runs. The charge runs wait for the divider's feedback edge, and the pole's fit for the control path's two transients. Those run in folders of their own (fit/control_path/stepped and held), each with the deck of bench/control_path.py cut to its one transient, and give the same waveforms to the last digit written as the two transients in one process. The held runs start as soon as the kept bands' rows are measured, and the lock runs, one after another in the build's folder, once the fit is done. sim.run reaps each ngspice run with wait4 and counts its CPU under the part of the thread that made it, so fit_cpu_s and held_cpu_s are exact with runs side by side; model_cpu_s is the rest of the CPU before the area estimate (Verilator and the lock runs), and area_cpu_s that of the synthesis.

### Figures and CPU

Model bench, models fitted to the schematic at each corner, `signoff sim signoff/pll.toml model --corner c`, one run at a time. Baseline: commit 66226d1, the full table. This: commit b1dbb1a.

| Figure | tt before | tt this | ss before | ss this | ff before | ff this |
|---|---|---|---|---|---|---|
| lock_time_us | 25.48 to 25.64 | 25.42 to 25.62 | 19.62 to 26.24 | 19.52 to 26.22 | 25.54 to 25.70 | 25.54 to 25.72 |
| bandwidth_mhz | 1.5764 to 2.2632 | 1.5718 to 2.2721 | 1.6930 to 2.4653 | 1.6865 to 2.4711 | 1.4588 to 2.2237 | 1.4556 to 2.2167 |
| phase_margin_deg | 48.076 to 48.790 | 48.051 to 48.788 | 43.747 to 47.768 | 43.711 to 47.800 | 45.796 to 48.603 | 45.767 to 48.591 |
| held_vctrl_v | 0.7826 to 0.9715 | 0.7828 to 0.9724 | 0.6700 to 0.8223 | 0.6700 to 0.8230 | 0.8610 to 1.0873 | 0.8623 to 1.0887 |
| largest change of one figure: lock time (us), bandwidth (%), margin (deg), held vctrl (mV) | | 0.06, 0.57, 0.029, 1.8 | | 0.30, 0.94, 0.115, 1.3 | | 0.02, 0.54, 0.037, 1.4 |

The locked bands, edge_cal_fail (0), held_outside_window (0) and the area estimate (111358 um2) are unchanged. The tolerances are those of the table's own reproducibility: the same bands run in another slot order or with other slot lengths moved by up to 0.05 % with the full slots and 0.12 % with the short ones, and lock runs on a baseline table whose every point was moved by 0.04 % rms (16 draws at ss, 8 at tt) moved lock times by up to 0.32 us at ss and 0.06 us at tt, bandwidths by up to 0.9 % and margins by up to 0.063 deg. A held row's three levels lie 0.2 V apart, so its slope, and with it the held bandwidth and margin, moves about twice as much. The figures above hold within 0.4 us of lock time, 1.2 % of bandwidth, 0.15 deg of margin and 2.5 mV of held vctrl.

| CPU (s), one run at a time | tt before | tt this | ss before | ss this | ff before | ff this |
|---|---|---|---|---|---|---|
| fit_cpu_s | 603.9 | 253.1 | 408.0 | 199.3 | 653.1 | 186.9 |
| held_cpu_s | 306.6 | 104.1 | 145.7 | 67.4 | 179.9 | 47.1 |
| model_cpu_s | 36.3 | 36.4 | 23.5 | 34.0 | 24.3 | 32.9 |
| cpu_s | 948.5 | 395.6 | 578.4 | 302.7 | 858.7 | 268.3 |
| wall time (s) | 547 | 207 | 363 | 156 | 501 | 141 |

The same bench took from 223 to 396 s at tt, ss and ff over the runs of one day, because this machine's speed drifted: the Verilator build of the lock harness, the same in every run, took from 23 to 39 s (model_cpu_s). A second pair of runs at tt, one after the other with model_cpu_s at 38.7 and 37.5 s, took 375 s (200 s of wall time) for this bench and 1137 s for the full table. At tt the bench takes 0.33 to 0.42 of the full table's CPU, or 280 to 350 s against the 845 s of an earlier standalone run of the full table there.

In one run at tt that printed each ngspice run's CPU, the detector took 70 s, the control path's pole 71 s, the divider 17 s and the pump, tail, bias and port 17 s, as in the full fit, and the ring 49 s, the probe 5 s of it. The held runs at tt take four extremes, the others three.

### Wall time

With two jobs the bench's wall time was half its CPU. The ring runs waited for the divider run, which queued behind the detector and the Verilator build, and the control path's two transients in one process (47 s each at tt) were then the longest chain of the fit. With four jobs the ring runs start right after the probe and the two transients run side by side. The workers then stay busy until the last held runs, and the wall time is about a quarter of the CPU.

Model bench, models fitted to the schematic at each corner, `signoff sim signoff/pll.toml model --corner c`, one run at a time while other benches loaded the machine (load average 3 to 7 on 8 cores). Before: commit 40a59f9 with FIT_JOBS=2 (two runs at tt). This: FIT_JOBS=4 with the queue above.

| | tt before | tt this | ss before | ss this | ff before | ff this |
|---|---|---|---|---|---|---|
| wall time (s) | 265, 240 | 123 | 264 | 109 | 235 | 122 |
| cpu_s | 504.7, 468.8 | 448.4 | 490.1 | 389.4 | 450.2 | 408.4 |
| fit_cpu_s | 360.8, 328.3 | 316.5 | 348.0 | 268.7 | 322.3 | 302.3 |
| held_cpu_s | 101.9, 97.9 | 89.3 | 96.7 | 79.1 | 82.1 | 67.4 |
| model_cpu_s | 40.0, 40.9 | 40.7 | 43.1 | 39.8 | 43.6 | 36.7 |

The runs themselves are unchanged, apart from one more parse of the control path's deck (about 1 s), so the CPU differences are those of the machine's load. The held runs, whose decks did not change, took 98 to 102 s before and 89 s after at tt. Every figure that the bench prints was identical to the last digit before and after at each corner, and so was params.json.

| Figure (before and after) | tt | ss | ff |
|---|---|---|---|
| locked bands, n = 12 to 16 | 6, 7, 9, 10, 11 | 10, 11, 12, 13, 14 | 0, 1, 3, 4, 6 |
| lock_time_us | 25.42 to 25.62 | 19.54 to 26.24 | 25.54 to 25.72 |
| bandwidth_mhz | 1.5726 to 2.2764 | 1.6923 to 2.4786 | 1.4553 to 2.2210 |
| phase_margin_deg | 48.038 to 48.788 | 43.655 to 47.776 | 45.764 to 48.598 |
| held_vctrl_v | 0.7828 to 0.9724 | 0.6700 to 0.8230 | 0.8623 to 1.0887 |
| charge_error_fc, charge_error_pct | 0.0164, 0.167 | 0.0190, 0.239 | 0.0623, 0.513 |
| ring.pole_hz (MHz) | 75.46 | 51.56 | 110.33 |

At every corner held_outside_window was 0, edge_cal_fail 0 (ss and ff) and the area estimate 111358 um2. In CI the bench holds one slot and may run four ngspice processes, each with one thread. In the specification phase every core is busy, so the extra threads only move CPU from the other benches to this one, whose CPU stays the same, and it finishes sooner at the phase's tail. In the fault phase the three corners run two at a time, with five to six runs on the eight cores, and the bench's threads take the cores that the shorter runs leave idle.

## Bias decay at a 5 ns step

After the bias cell's vmid divider was widened, `CORNER=tt python3 model/fit.py --band 11 --vctrl 0.8122` failed with "the error after fast falls is not one exponential": the single exponential left 11.0 % at the end of its 12 us span, against the 10 % allowed. The error had fallen to 6e-5 of the ring current there, and the bias transient's 5 ns largest step left a few ppm of its own (2.9e-6 between the 5 ns and 1 ns runs of the same deck). The bias transient now takes a 1 ns largest step (2.8 s of CPU instead of 0.9 s). The same fit then leaves 0.8 %, and gives the figures below (`fit.bias` at each corner, current bias cell).

| Figure | tt | ss | ff |
|---|---|---|---|
| bias.fast_error | +5.34e-4 | +4.65e-4 | +6.04e-4 |
| bias.slow_tau_s (us) | 5.51 | 6.04 | 4.90 |

## Not run

Only the schematic was fitted. The control-path pole is taken at the lock point alone (it falls to 21 to 32 MHz at 0.55 V, ring control path note). The tail is judged at three control voltages. The detector's reset and delay are taken with fb late only, and its up and dn sides are matched within 0.1 ps in the detector's own bench.
