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

At tt two runs of the same fit with three jobs took 460 and 561 s of CPU (3 min 21 s and 4 min 5 s of wall time) for identical figures, the difference being the load of the machine, and the ss fit inside a bench environment ($SIGNOFF_HEADER and $SIGNOFF_NETLIST set as signoff sets them) took 433 s with the same figures as the run above. Every run stayed under 10 minutes of CPU, against the 12 allowed. The ring table takes two thirds of it, because each of the 112 band slots needs five and a half periods at a step of 1/50 of the fastest period. tests/test_fit.py checks the pure-Python parts (lock point, slot frequency, first edge, pump sweeps and tail, detector cycles and window, divider latency, bias decay, filter and wire parsing) with known answers and garbled input.

## One band

The loop bench compares the model with transistor runs held in one band, and the 16-band table on seven levels is most of the full fit's CPU. `fit_band(where, band, vctrl, pole_hz=None, jobs=1, frequency_hz=None)` makes the full fit's block runs with three differences. The ring runs the one band at the seven levels of the grid in one ngspice process, 0.85 V first, so ring.start_s comes from that band at 0.85 V instead of band 0. Its slots are sized from the frequency that the loop bench measured in the band (frequency_hz, taken back to vmid by the guess's 1.2 /V), or from the guess when none is given. The detector runs its coarse pass only, so window_s has the coarse pass's 100 ps resolution, which a phase step never reads. The control path's pole is taken as given (the loop bench measures it at its own band and control voltage) or measured by bench/control_path.py when none is given, and the port capacitance is taken at the given vctrl.

Every other row of ring.frequency_hz is null. model/sv_params.py accepts a null row (at least one band must be fitted), writes each of its points as 0 with a comment line naming the bands, and the ring model refuses such a band: it counts a band assertion once on entering it and runs no edges until a fitted band is set. The step harness refuses it sooner, because the first period does not fit a ring of 0 Hz. model/loop.py's check of the fitted parameters still requires all 16 rows, so the model bench takes only the full fit. `CORNER=c python3 model/fit.py --band B --vctrl V [--pole HZ] [--frequency HZ]` runs it alone.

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

## Bias decay at a 5 ns step

After the bias cell's vmid divider was widened, `CORNER=tt python3 model/fit.py --band 11 --vctrl 0.8122` failed with "the error after fast falls is not one exponential": the single exponential left 11.0 % at the end of its 12 us span, against the 10 % allowed. The error had fallen to 6e-5 of the ring current there, and the bias transient's 5 ns largest step left a few ppm of its own (2.9e-6 between the 5 ns and 1 ns runs of the same deck). The bias transient now takes a 1 ns largest step (2.8 s of CPU instead of 0.9 s). The same fit then leaves 0.8 %, and gives the figures below (`fit.bias` at each corner, current bias cell).

| Figure | tt | ss | ff |
|---|---|---|---|
| bias.fast_error | +5.34e-4 | +4.65e-4 | +6.04e-4 |
| bias.slow_tau_s (us) | 5.51 | 6.04 | 4.90 |

## Not run

Only the schematic was fitted. The control-path pole is taken at the lock point alone (it falls to 21 to 32 MHz at 0.55 V, ring control path note). The tail is judged at three control voltages. The detector's reset and delay are taken with fb late only, and its up and dn sides are matched within 0.1 ps in the detector's own bench.
