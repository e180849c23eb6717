# Model agreement in the loop bench

The loop bench compares the real-number model with both of its transistor runs on their response to a phase step: the settling run (bias, detector, pump and filter on transistors around the fitted oscillator and divider, feedback 1 ns late) and the ten cycles on transistors (feedback 200 ps late of the zero-charge offset). Each comparison prints `model_error_pct` after a comment line that names its run, and `model_floor_pct`, the comparison's own floor, beside it. signoff judges both model_error_pct values against the specification's 20 %.

## Model

The parameters come from `fit.fit_band` at the bench's corner, in the band that the bench's search chose (Fitted parameters of the real-number models, One band). The band's ring row is fitted on the grid, every other row is null, and the control path's pole is the one the bench measures at its own band and control voltage. The pump, tail, detector, divider, bias and filter come from the full fit's block runs, except that the detector's window is taken from its coarse pass, because a phase step never reads pe. The detector and pump's charge per reference cycle is measured at 0.55, 0.85 and 1.15 V and at the loop's control voltage, with the feedback's 20 to 80 % rise that the bench's probe measured on the counters' output (153 ps at tt), and the models carry it (Real-number models, Charge of a pulse pair). The bench writes the set as model_params.json in its run folder and prints the fit's charge check, charge_error_fc and charge_error_pct.

The model runs in Icarus through the step harness of model/sv_run.py: pll_analog with the loop closed at the band and N = 16, the bias settled and the ring started at once. A run that raises any assertion is refused.

## Start

| Model input | From the transistor run |
|---|---|
| filter nodes in (C1), zero (C2) and vctrl (C3) | cpout, xfilter.zero and vctrl at the reference edge of the first judged cycle |
| first offset | the run's first offset, as it is |
| ring trim | secant steps on four-cycle model runs until the frequency over the first three feedback periods (3N over the span of the first four feedback edges) matches the run's within 1e-7 |

The nodes are taken at the reference edge because the step harness sets its filter there. The trim takes up the fitted tuning curve's error (design review R9).

## Figure

The models carry the detector and pump's measured charge, so they settle at their own static offset, and the offsets of both runs are compared as they are. With t the transistor offsets, m the model's, and t_s the transistor run's static offset (the settling run's settled offset, or the zero-charge offset of the bench's detector and pump run for the ten cycles):

model_error_pct = 100 max over k of |m_k - t_k| / |t_0 - t_s|

The model's own static offset, the mean of the last 20 cycles of a 200-cycle model run from the same state and trim, is printed beside the transistor run's, and any difference between them counts in the figure. The bench also writes model_settling.csv and model_check.csv (each cycle's offset in both runs) and prints, for each run, the step, both static offsets, the trim and the worst cycle.

## Floor

The ten cycles carry two errors of their own that no model can follow, and the floor adds them as a share of the step:

model_floor_pct = 100 (|drift| + |spread|) / |t_0 - t_s|

- drift: the run's offset change that its control voltage does not explain. Each feedback period gives the ring's mean frequency and the mean of vctrl through the control path's pole, and a least-squares fit of frequency = a + b vctrl + c t takes the ring's gain from the run itself; the term in t, integrated over the run, is the drift (lock.own_drift). A gain measured apart, such as the slope of the bench's oscillator runs, left 4 to 7 % of a 250 ps offset change unexplained and read as 6 to 13 ps of drift.
- spread: the zero-charge offset of the bench's detector and pump run at the ten cycles' own numerics (default tolerances, 25 ps step) less that at tight numerics (trtol 1, reltol 1e-4).

For the settling run the drift is zero by construction (fitted oscillator) and the spread is its settled offset less the zero-charge offset.

The floor must stay under a quarter of the 20 % row. The ten cycles' drift and spread came to 6.8, 5.0 and 6.5 ps at tt, ss and ff in the run below, which would be 6.8 to 13.6 % of the 50 ps step from the zero-charge offset that the bench used before, if the drift does not grow with the step; the ten cycles therefore start 200 ps away, the most that the comparison allows.

## Results

The bench in the clean-clone CI of commit 1e04853 (`signoff run signoff/pll.toml`, the loop bench's runs at tt, ss and ff). The clean-clone CI of commit f72cc75, after the model, jitter, phases and ring benches were shortened, printed the same figures to the digits shown. Transistor figures come from the schematic, the model's from the models fitted at that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, control voltage (V) | 11, 0.8122 | 13, 0.9167 | 6, 0.8706 |
| fit's charge check, fC (% of the charge 100 ps past the zero) | 0.014 (0.15) | 0.021 (0.26) | 0.060 (0.50) |
| zero-charge offset, tight / the ten cycles' numerics (ps) | -32.62 / -34.65 | -44.91 / -46.49 | -22.58 / -23.11 |
| settling run: step (ps) | 1032.6 | 1045.2 | 1022.5 |
| settling run: transistor / model static offset (ps) | -32.88 / -29.63 | -45.70 / -40.94 | -22.93 / -20.76 |
| settling run: ring trim (%) | +0.342 | +0.432 | +0.120 |
| settling run: model_error_pct (worst cycle), model_floor_pct | 3.59 (15), 0.03 | 1.38 (8), 0.08 | 0.59 (12), 0.03 |
| ten cycles: step (ps) | 199.3 | 200.6 | 198.3 |
| ten cycles: drift (ps), the ring's gain from the run itself (/V) | 4.76, 0.650 | 3.43, 0.564 | 5.94, 0.646 |
| ten cycles: transistor / model static offset (ps) | -32.62 / -29.62 | -44.91 / -40.94 | -22.58 / -20.76 |
| ten cycles: ring trim (%) | +0.390 | +0.436 | +0.135 |
| ten cycles: model_error_pct (worst cycle), model_floor_pct | 0.53 (5), 3.40 | 0.85 (7), 2.50 | 1.39 (9), 3.26 |

model_agreement is met with both values at every corner, the worst 3.6 % of the step against 20 %. The models settle 2 to 5 ps short of the transistors' static offset. That is the difference between the charge deck's feedback, a tanh edge of the counters' measured 20 to 80 % rise from 50 ohm, and the counters' own output stage, which the bench's zero-charge run drives with its measured edge; it shows in the ten cycles as the model ending up to 2.8 ps from the transistors. At tt the settling run's worst cycles lie in its undershoot: the transistors reach -327.6 ps at the twelfth cycle and the model -300.5 ps, and the model climbs back sooner, 37.1 ps above the transistors at the fifteenth.

## Design run with the pump's gate dummies

The pump with the four switch-gate dummies of the switch-load note (Pump switch loads), before they were part of cells/cp.sch (they now are, on the replica's source nodes), was run through the loop bench as a design run: cells/cp.sch with the dummies M54 to M57 as the pump carried them at commit 584ff99, on the rest of the tree as committed with this model, `signoff sim signoff/pll.toml loop --corner c --out build/signoff/loop_c` at each corner, schematic. With the model of I times the pulse width these dummies took the ten cycles' comparison from 8.7 to 26 % at tt and ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, control voltage (V) | 11, 0.8122 | 13, 0.9167 | 6, 0.8706 |
| fit's charge check, fC (% of the charge 100 ps past the zero) | 0.042 (0.36) | 0.021 (0.21) | 0.041 (0.29) |
| zero-charge offset, tight / the ten cycles' numerics (ps) | -29.17 / -30.67 | -44.43 / -45.37 | -19.47 / -20.93 |
| settling run: step (ps) | 1028.7 | 1046.1 | 1019.6 |
| settling run: transistor / model static offset (ps) | -29.27 / -26.01 | -45.26 / -40.20 | -19.68 / -17.72 |
| settling run: model_error_pct (worst cycle), model_floor_pct | 4.12 (15), 0.01 | 1.38 (8), 0.08 | 0.80 (12), 0.02 |
| ten cycles: step (ps) | 199.8 | 201.4 | 199.4 |
| ten cycles: drift (ps) | 2.52 | -0.27 | -0.23 |
| ten cycles: transistor / model static offset (ps) | -29.17 / -25.99 | -44.43 / -40.20 | -19.47 / -17.71 |
| ten cycles: model_error_pct (worst cycle), model_floor_pct | 0.73 (5), 2.02 | 0.79 (7), 0.60 | 0.54 (9), 0.85 |
| lock error (ps), count and sign errors | 29.4, 0, 0 | 45.8, 0, 0 | 19.7, 0, 0 |
| cpu_s | 940 | 622 | 935 |

model_agreement is met at every corner with the dummies, with room: the worst value is 4.1 % against 20 %. The models settle 2 to 5 ps short of the transistors' static offset, the difference between the charge deck's feedback (a tanh edge of the counters' measured rise from 50 ohm) and the counters' own output stage in the bench's zero-charge run; over the ten cycles it stays within 1.6 ps of the runs' difference.

## Not run

Only the schematic was compared. The step harness starts the bias settled and the ring at once, so the bias's start and fast error, the ring's start and the pump's preset are not exercised, and the detector's window is not read. Both runs hold N = 16 in one band, so the comparison says nothing of other bands or N.

## With the pump and phase buffer repairs

The clean-clone CI of commits 4b0b61c and ddba6e1, with the same figures (the dummies on the replica's source nodes, the 87.5 uA pump, the counters' feedback buffer and the wider phase buffer) read 3.21, 1.28 and 0.60 % for the settling run and 2.36, 3.51 and 1.11 % for the ten cycles at tt, ss and ff. The ten cycles' floor rose to 3.19, 5.15 and 6.69 %, over 5 % at ss and ff, because their drift that the control voltage does not explain rose to 5.3, 10.0 and 11.5 ps (from 4.8, 3.4 and 5.9 ps). Its cause was not traced; the open band plates' slow charging (design review R22) is one candidate.

## With the held plates and the filter's lift

Two causes of that drift were found. The open band plates charged up slowly and sped the ring; they are now held (doc/notes/ring-band-plates.md). The ring's start pulls the bias's filtered ring gate prf about 0.9 mV below its running value, which then decays through the filter over some 6 us: in an open-loop design run of the ten cycles' deck at tt the ring ran 802.61 MHz 10 ns after en and 802.38 MHz at 490 ns, about 12 ps of offset over the ten cycles that vctrl does not explain. The bench now starts prf lifted by the kick that its oscillator runs measure at each control voltage, and the same open-loop run held 799.94 to 800.03 MHz from 10 to 530 ns, which is the run's own resolution over 40 ns windows (doc/notes/bias-filter-start.md).

The clean-clone CI of commit 972904b (`signoff run signoff/pll.toml`, the loop bench's runs at tt, ss and ff; schematic, the model's figures from the models fitted at that corner):

| Figure | tt | ss | ff |
|---|---|---|---|
| band, control voltage (V) | 12, 0.8374 | 14, 0.9262 | 8, 0.8281 |
| prf's lift above pr at the start (mV) | 0.968 | 1.088 | 0.902 |
| prf from its running value: oscillator runs (largest), probe, first and last judged cycle (mV) | -0.079, 0.011, 0.012, 0.014 | 0.023, -0.001, 0.0001, 0.005 | -0.038, 0.010, 0.012, 0.011 |
| fit's charge check (fC) | 0.0095 | 0.0104 | 0.0193 |
| zero-charge offset, tight / the ten cycles' numerics (ps) | -7.46 / -8.13 | -10.79 / -11.11 | -5.60 / -7.20 |
| settling run: model_error_pct, model_floor_pct | 3.07, 0.02 | 1.55, 0.02 | 3.62, 0.02 |
| ten cycles: step (ps) | 198.6 | 200.5 | 199.6 |
| ten cycles: drift (ps), the ring's gain from the run itself (/V) | -1.28, 0.656 | -1.00, 0.540 | 3.62, 0.638 |
| ten cycles: model_error_pct, model_floor_pct | 1.65, 0.98 | 0.82, 0.66 | 1.28, 2.62 |
| lock error (ps), count and sign errors | 7.36, 0, 0 | 10.76, 0, 0 | 5.76, 0, 0 |

The ten cycles' floor is under 5 % at every corner. The drift left, 1.0 to 3.6 ps, is of the size of the run's own resolution: per feedback period the ring's frequency in the open-loop run scattered by about 1e-4, which over the nine periods of the fit can read as a few picoseconds. At tt it read +3.8 ps in a design run of the same circuit whose control path ran without the ring decks' shunt and whose probe started its operating point afresh, and -1.3 ps in the CI run.
