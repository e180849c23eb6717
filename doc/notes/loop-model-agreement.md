# Model agreement in the loop bench

The loop bench compares the real-number model with both of its transistor runs on their response to a phase step: the settling run (bias, detector, pump and filter on transistors around the fitted oscillator and divider, feedback 1 ns late) and the ten cycles on transistors (feedback 50 ps late of the zero-charge offset). Each comparison prints `model_error_pct` after a comment line that names its run, and signoff judges both values against the specification's 20 %.

## Model

The parameters come from `fit.fit_band` at the bench's corner, in the band that the bench's search chose (Fitted parameters of the real-number models, One band). The band's ring row is fitted on the grid, every other row is null, and the control path's pole is the one the bench measures at its own band and control voltage. The pump, tail, detector, divider, bias and filter come from the full fit's block runs, except that the detector's window is taken from its coarse pass, because a phase step never reads pe. The bench writes the set as model_params.json in its run folder.

The model runs in Icarus through the step harness of model/sv_run.py: pll_analog with the loop closed at the band and N = 16, the bias settled and the ring started at once. A run that raises any assertion is refused.

## Start

| Model input | From the transistor run |
|---|---|
| filter nodes in (C1), zero (C2) and vctrl (C3) | cpout, xfilter.zero and vctrl at the reference edge of the first judged cycle |
| first offset | the model's static offset plus the run's first deviation (its first offset less its static offset) |
| ring trim | secant steps on four-cycle model runs until the frequency over the first three feedback periods (3N over the span of the first four feedback edges) matches the run's within 1e-7 |

The nodes are taken at the reference edge because the step harness sets its filter there. At the first feedback edge of the 1 ns step the pump has already run for a nanosecond (cpout is 19 mV above vctrl at tt), and the model would deliver that charge a second time. The trim takes up the fitted tuning curve's error (design review R9). The fit's ring deck is the tuning bench's, which loads tap 0 with the prescaler and every phase with the core's wire estimates, so the trims lie between +0.1 and +0.44 %. With a tap dummy on every phase in place of the prescaler the fitted rows ran 1.3 to 1.5 % faster than the core's ring and every trim lay near -1.4 %.

## Static offsets

| Run | Transistor static offset | Model static offset |
|---|---|---|
| settling run | its settled offset, the mean of its last 20 cycles | mean of the last 20 cycles of a 200-cycle model run from the same state and trim, which must lie within 1 % of the step |
| ten cycles | the zero-charge offset of the bench's detector and pump run at the ten cycles' control voltage | the same |

The ten cycles are too short to settle, so the zero-charge offset stands for their static offset. It lies within 0.8 ps of the settling run's settled offset at every corner (Sign of the pump's correction at ss and ff). The model's static offset, -0.13 to -0.22 ps, is that of its pump mismatch. The transistor offsets of -22 to -46 ps come from the detector's and the feedback edge's asymmetry, which the models do not carry, so each response is taken from its own static offset and only the dynamics are compared. The model's static offset is found with the trim of a first match made with a static offset of zero, and the compared run is then matched again from the found offset.

## Figure

Every cycle of each run is compared: the 81 whole cycles of the settling run (1.2 us to settle and 20 judged cycles) and the ten cycles. With t the transistor offsets, m the model's, and t_s and m_s their static offsets,

model_error_pct = 100 max over k of |(m_k - m_s) - (t_k - t_s)| / |t_0 - t_s|

The bench also writes model_settling.csv and model_check.csv (each cycle's deviation in both runs) and prints, for each run, the step, both static offsets, the trim and the worst cycle.

## What the figure resolves

The model against itself: tt parameters of `fit_band` in band 11, started at the table's lock point, the compared copy with one part changed (design runs of agreement.compare on model/sv_run.py). The trim takes up part of a gain error in the first three periods, so the short ten-cycle comparison is the weaker test, and it reads a halved pump current at 13.6 %.

| Part changed in the compared copy | Settling run, 1 ns, 81 cycles (%) | Ten cycles, 50 ps (%) |
|---|---|---|
| none | 0.0 | 0.0 |
| pump currents x 0.5 | 52.3 | 13.6 |
| pump currents x 2 | 36.2 | 27.6 |
| pump currents x 0.8 | 15.0 | 5.5 |
| pump currents x 1.25 | 13.3 | 7.0 |
| R2 x 0.5 | 41.3 | 15.9 |
| C2 x 2 | 10.5 | 10.0 |
| control path pole / 3 | 8.2 | 8.2 |
| control path pole x 3 | 2.4 | 2.4 |

## Results

`signoff sim signoff/pll.toml loop --corner c`, the three corners side by side. Transistor figures come from the schematic, the model's from the model fitted at that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, control voltage (V) | 11, 0.8122 | 13, 0.9167 | 6, 0.8706 |
| settling run: step (ps) | 1032.6 | 1045.2 | 1022.5 |
| settling run: transistor / model static offset (ps) | -32.88 / -0.14 | -45.70 / -0.22 | -22.93 / -0.13 |
| settling run: ring trim (%) | +0.333 | +0.429 | +0.095 |
| settling run: deepest undershoot, transistor / model (ps) | -294.7 / -269.5 | -295.5 / -298.6 | -306.3 / -302.8 |
| settling run: model_error_pct (worst cycle) | 3.294 (15) | 1.424 (8) | 0.453 (1) |
| ten cycles: step (ps) | 49.72 | 51.10 | 48.76 |
| ten cycles: transistor / model static offset (ps) | -32.62 / -0.14 | -44.91 / -0.22 | -22.58 / -0.13 |
| ten cycles: ring trim (%) | +0.390 | +0.437 | +0.115 |
| ten cycles: last deviation, transistor / model (ps) | -9.35 / -13.66 | -8.53 / -11.77 | -13.00 / -15.89 |
| ten cycles: model_error_pct (worst cycle) | 8.664 (9) | 6.328 (9) | 6.615 (7) |
| CPU of the fit / the model runs (s) | 100.6 / 7.7 | 99.2 / 9.0 | 100.4 / 7.1 |
| CPU of the bench, cpu_s (s) | 655.7 | 519.7 | 811.6 |

model_agreement is met with both values at every corner. The run before the ring decks moved to the KLU solver and the search's shorter trials (Closed-loop run time and the two runs, CPU) gave the same settling figures within 0.06 points and ten-cycle figures of 8.08, 7.15 and 7.24 %.

In the ten cycles the model's offset falls 2.9 to 4.3 ps further than the transistor run's by the tenth cycle at every corner, so their worst cycle is at or near the last. No single part of the fit explains it: in design runs from the tt bench's saved state and parameters, a model with 10 % more loop gain (pump current or the ring's slope) brings the ten cycles to 5.5 % but the settling run to 8.8 %, and one with 10 % less takes the ten cycles to 11.2 %. The difference lies within what the ten transistor cycles carry of their own, a drift of up to 15 ps against their control voltage (Ten-cycle run off frequency) and 2 ps between the zero-charge offset at the ten cycles' numerics and at the run's own (Sign of the pump's correction at ss and ff).

## Not run

Only the schematic was compared. The step harness starts the bias settled and the ring at once, so the bias's start and fast error, the ring's start and the pump's preset are not exercised, and the detector's window is not read. Both runs hold N = 16 in one band, so the comparison says nothing of other bands or N.
