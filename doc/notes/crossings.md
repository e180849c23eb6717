# Crossings of supply, temperature and passives

The corners of the specification pair slow transistors with high passives at 1.71 V and 105 C, and fast transistors with low passives at 1.89 V and -40 C. The specification's ranges (supply 1.71 to 1.89 V, junction -40 to 105 C, passives moving with or against the transistors) also allow the four crossings below. Each block's shortest bench was run once at each of them, on the schematics, outside CI.

| Crossing | Process | Supply (V) | Temperature (C) | res and cap |
|---|---|---|---|---|
| ss cold | ss | 1.71 | -40 | high |
| ff hot | ff | 1.71 | 105 | low |
| ss, passives low | ss | 1.71 | 105 | low |
| ff, passives high | ff | 1.89 | -40 | high |

## Runs

`make crossings` runs `python3 bench/crossings.py --jobs 2`, which makes every run below, two at a time with one ngspice thread each, and writes each run's log to build/crossings/CROSSING/BENCH.log and its folder to build/crossings/CROSSING/BENCH/. `make crossings-report` prints the figures and their judgement again from those logs, and build/crossings/results.csv holds them. build/crossings/tree.txt records the commit, the changed files and the checksums of build/cells at each start.

| Bench | ss cold and ff hot | The two passives crossings |
|---|---|---|
| tuning, divider | `signoff sim signoff/pll.toml BENCH --corner ss --at vdd=1.71 --at temp=-40 --schematic` (ff, 1.71, 105 for ff hot) | `CORNER=ss VDD=1.71 TEMP=105 RES=low CAP=low python3 bench/BENCH.py` (ff, 1.89, -40, high) |
| preset, cp_settle | the same signoff command | `python3 bench/crossings.py --deck bench/BENCH.sp` with the same environment |
| bias, pfd, pump_dc, ring_start, phase_buffer | `CORNER=ss VDD=1.71 TEMP=-40 RES=high CAP=high python3 bench/BENCH.py` | the same, with the crossing's values |
| vtoi | `python3 bench/crossings.py --vtoi` with the environment | the same |
| tuning and ring_start with the bias's fast input held high for the operating point | `python3 bench/crossings.py --held=tuning` (or `--held=ring_start`) with the environment | the same |
| pump, phases | `signoff sim signoff/pll.toml BENCH --corner ss --at vdd=1.71 --at temp=-40 --samples 0 --schematic` | `python3 bench/BENCH.py` with the environment |

signoff cannot set a crossing whose passives go against the transistors. `--at` takes vdd and temp, but `--at res=low` is passed to the deck as a parameter, and signoff refuses the run because the deck never uses it. At those two crossings the decks therefore ran through bench/sim.py (`run`, with the model lines that `models()` takes from bench/header.py for the process, supply, temperature, res and cap of the environment), and the command benches ran with the same environment outside signoff. Every Python bench ran with SIGNOFF_DIR set to its folder under build/crossings, so that no crossing overwrote another's run folder, and with no SIGNOFF_HEADER, so that its model lines came from bench/header.py. bench/vtoi.py runs its own list of four corners, so bench/crossings.py calls its `static` and `running` runs at the crossing of the environment instead. The start-up bench ran as a Python bench at all four crossings. signoff/pll.toml gives the detector and the pump their layout keys, and the benches outside signoff can only reach the schematics, so every signoff run here was made with `--schematic` and every table is from the schematics.

The runs saw commit 9a1ae8a with four changes in the working tree: the tap dummies of spice/vco.spice (every tap loaded like the prescaler's clock input), the four switch-gate dummies (M54 to M57) of cells/cp.sch, the detector's one-gate reset (an OAI21 sized on the extracted cell) in cells/pfd.sch, and the phase buffer's wider first stage (pfet 5.2 um, nfet 12 um) in cells/phase_buffer.sch. The counters' feedback output stage changed later still, and only the divider bench carries it, so the divider was run once more on it. The bias, ring, loop filter and prescaler are netlisted from that commit. bench/pump.py and bench/phases.py were run as they stood in the working tree.

Three of those changes were later kept apart and are not part of the design: the detector's one-gate reset, the phase buffer's wider first stage and the counters' wider output stage (signoff/pending, layout_pfd and phase_spacing_mismatch). The tap dummies of spice/vco.spice were not kept then either. The core's taps 1 to 7 now carry a copy of the prescaler's clock input (spice/tap_dummy.spice), and the crossings have not been run with it. The tables below are therefore for those revised cells wherever a bench carries the detector, the phase buffer or the counters. The first set of runs (build/crossings_first_tree) carried the committed detector and phase buffer, and its results are quoted where they differ. The crossings have not been rerun on the cells of the design as they now stand.

The detector and the phase buffer changed while a first set of runs was being made, so every bench that carries either cell was run again on the new cells, and the tables give those runs. The bias, pump_dc and preset runs carry neither cell. Two results of the first set are kept below because they bear on the design: with the narrower phase buffer the band step reached 12.43 % at ss cold and 12.96 % at ff with passives high, over the band plan's 12 %, and one tuning run fell back to ngspice's transient operating point (Failures). With the wider buffer, which adds about 16 fF to every ring node, the largest step is 11.30 %.

## Results

Every figure is from the schematic. A figure with a limit of the specification is judged against it, by signoff where signoff ran the crossing. Other figures are judged against the block's own target in its note or in the design review.

### Ring and bands

Tuning bench. slowest and fastest are bands 0 and 15 at vmid (0.85 V), and K_rel is taken at 0.85 V from 0.80 and 0.90 V in bands 0, 5, 10 and 15. The band plan allows at most 12 % between adjacent bands at vmid.

| Crossing | low_mhz (at most 600) | high_mhz (at least 800) | overlap_pct (at least 5) | slowest, fastest (MHz) | step_max_pct (at most 12) | K_rel (/V) | Met |
|---|---|---|---|---|---|---|---|
| ss cold | 252.6 | 1074.2 | 34.8 | 333.4, 890.5 | 11.05 | 0.745 to 0.779 | met (rows by signoff) |
| ff hot | 433.5 | 1259.2 | 27.7 | 534.3, 1092.1 | 6.88 | 0.557 to 0.581 | met (rows by signoff) |
| ss, passives low | 394.7 | 1091.5 | 24.0 | 487.1, 985.2 | 6.69 | 0.525 to 0.556 | met |
| ff, passives high | 288.9 | 1203.6 | 31.4 | 373.0, 1007.1 | 11.30 | 0.690 to 0.715 | met |

The band step follows the capacitors: 6.7 to 6.9 % where they are low and 11.1 to 11.3 % where they are high, always between bands 14 and 15. With the earlier, narrower phase buffer it was 7.4 to 7.7 % and 12.4 to 13.0 %, so the band plan's 12 % now holds by 0.7 %, and only because of the buffer's added load.

### Divider

Divider bench: the fastest ring (band 15 at 1.15 V) from an oscillator run at the crossing, then 1.1 times that frequency into the tap, N = 12 to 16.

| Crossing | Fastest ring (MHz) | Test frequency (MHz) | errors (0) | reset_edges | latency_ns | power_mw | Met |
|---|---|---|---|---|---|---|---|
| ss cold | 1079.0 | 1186.8 | 0 | 0 | 3.720 | 0.095 | met (signoff) |
| ff hot | 1263.2 | 1389.5 | 0 | 0 | 1.427 | 0.109 | met (signoff) |
| ss, passives low | 1095.0 | 1204.5 | 0 | 0 | 2.724 | 0.103 | met |
| ff, passives high | 1208.0 | 1328.8 | 0 | 0 | 1.644 | 0.119 | met |

These runs carry the counters' wider feedback output stage (cells/counters.sch as changed in the working tree). The same runs on the committed counters also counted without error, with 1.39 to 3.68 ns of latency and 0.091 to 0.114 mW.

With the narrower phase buffer the fastest ring was 1222 to 1426 MHz and the divider also counted without error at 1.1 times that (1344 to 1569 MHz).

### Ring start-up

Start-up bench, time from en rising to steady oscillation (design review R13: within 20 ns).

| Crossing | Band 0, forced | Band 0, latched | Band 15, forced | Band 15, latched | Bias power-up, band 8 | Worst (ns) | Met |
|---|---|---|---|---|---|---|---|
| ss cold | 1.72 | 1.74 | 0.90 | 0.85 | 1.26 | 1.74 | met |
| ff hot | 1.11 | 1.12 | 0.68 | 0.65 | 0.86 | 1.12 | met |
| ss, passives low | 1.26 | 1.27 | 0.80 | 0.76 | 0.99 | 1.27 | met |
| ff, passives high | 1.50 | 1.50 | 0.73 | 0.70 | 1.06 | 1.50 | met |

The latched columns are the slower of the two polarities.

### V-to-I

bench/vtoi.py's runs: the static figures hold the ring's supply node at 1.35 V, the running figures step vctrl from 0.55 to 1.15 V in band 10. The gain budget carries K_rel within 20 % of the 0.62 /V that the filter is sized for at the lock point, near vmid.

| Crossing | x_error_mv_max | gain_ua_per_v | nonlinearity_pct | bandwidth_mhz | K_rel at 0.55, 0.85, 0.95, 1.05, 1.15 V | Supply node at 1.15 V (V) | Control current at 1.15 V, running against static (uA) | Met at 0.85 V |
|---|---|---|---|---|---|---|---|---|
| ss cold | 5.9 | 1419 | 1.02 | 178 | 1.04, 0.71, 0.63, 0.56, 0.52 | 1.444 | 984 against 1010 | met |
| ff hot | 5.5 | 1705 | 0.89 | 141 | 0.79, 0.56, 0.50, 0.45, 0.42 | 1.345 | 1220 against 1218 | met |
| ss, passives low | 5.0 | 1739 | 0.80 | 126 | 0.77, 0.51, 0.42, 0.33, 0.28 | 1.467 | 1144 against 1246 | met |
| ff, passives high | 4.4 | 1397 | 0.93 | 224 | 0.98, 0.70, 0.63, 0.58, 0.54 | 1.323 | 938 against 934 | met |

At ss with passives low the resistors that set the V-to-I's current and the bias's ring current are low, so both currents are about a third above the ss corner's, and the supply node climbs to 1.467 V at the top of the window, 0.24 V below the 1.71 V supply. MVO then leaves saturation (its running current is 8 % below the static one), and the bias's ring current falls too: 1.024 mA at 1.467 V against 1.077 mA at 1.25 V (an operating point of the bias bench's loads at this crossing). K_rel falls to 0.42 /V at 0.95 V, 0.33 /V at 1.05 V and 0.28 /V at 1.15 V, 0.45 times the design value. No row of the tuning bench misses, because the range still reaches 1091.5 MHz. Above about 0.97 V, however, K_rel alone falls below 0.65 times the design value, the low end of the whole loop-gain budget, so a loop whose vctrl has drifted that far from vmid at this crossing has lost its bandwidth margin.

### Pump

`bench/pump_dc.py`, with the bias's 10 uA from a bench source and out held by a source. The pump's own configuration allows 5 % of up and down mismatch.

| Crossing | Up current (uA) | Down current (uA) | mismatch_max_pct (at most 5) | net_charge_fc | source_vsd_min_v | sink_vds_min_v | preset_max_kohm | off_leak_max_na, en low | Met |
|---|---|---|---|---|---|---|---|---|---|
| ss cold | 95.5 to 97.0 | 95.5 to 97.0 | 0.026 | -0.45 | 0.385 | 0.423 | 5.36 | 0.004 | met |
| ff hot | 96.7 to 100.0 | 96.7 to 99.7 | 0.294 | -0.03 | 0.409 | 0.458 | 1.64 | 365 | met |
| ss, passives low | 95.3 to 97.7 | 95.3 to 97.6 | 0.108 | -0.23 | 0.369 | 0.397 | 2.84 | 6.9 | met |
| ff, passives high | 96.9 to 100.4 | 96.9 to 100.3 | 0.108 | -0.33 | 0.608 | 0.492 | 0.82 | 0.005 | met |

The pump's en-low leakage at ff hot is still 365 nA into out (997 nA with both switches forced on). The replica and buffer amplifiers overshoot by at most 0.59 % and settle to 5 % within 31 ns at every crossing.

cp_settle deck: enable settling and the charge 5 to 20 ns after a 1 ns pulse. The pump must settle inside the 2 us bias wait.

| Crossing | enable_settle_ns | Up, down pulse (fC) | Largest tail, up (%) | Largest tail, down (%) | Met |
|---|---|---|---|---|---|
| ss cold | 140 | 91.0, -84.6 | 0.59 | 0.91 | met |
| ff hot | 120 | 113.2, -111.4 | 0.43 | 0.24 | met |
| ss, passives low | 140 | 110.8, -103.0 | 0.71 | 0.66 | met |
| ff, passives high | 140 | 98.9, -91.3 | 0.49 | 0.53 | met |

The same deck at ss cold and ff hot without `--schematic`, that is with the extracted detector and pump of their layout keys, gave tails of 2.1 to 2.3 % and 2.6 to 2.9 %, and pulses of 116.1 and -86.5 fC at ss cold and 137.6 and -106.8 fC at ff hot. A tail of that size puts about 2.5 fC of a 100 fC pulse into the next reference period.

Pump bench (bench/pump.py): detector, pump and filter on transistors. The static phase error is the largest zero-charge offset with vctrl held from 0.55 to 1.15 V, and the spur is taken for every N from the locked ripple and the gain of the band that the bench finds at the crossing.

| Crossing | phase_error_ps (at most 60) | Zero-charge offset at 0.55, 0.85, 1.15 V (ps) | spur_dbc, worst N (at most -35) | Ripple (uV) | Met |
|---|---|---|---|---|---|
| ss cold | 6.70 | 6.70, 2.89, 0.89 | -97.47 (N = 16) | 2.22 to 2.48 | met (signoff) |
| ff hot | 5.06 | 3.73, -3.54, -4.60 | -89.52 (N = 16) | 6.76 to 7.73 | met (signoff) |
| ss, passives low | 6.42 | -0.55, -5.29, -6.35 | -90.24 (N = 16) | 6.21 to 6.59 | met |
| ff, passives high | 4.74 | 2.85, -1.90, -4.74 | -96.98 (N = 16) | 2.41 to 2.54 | met |

On the earlier detector the static phase error was 4.3 to 19.5 ps and the spur -86.1 to -105.2 dBc, and at ss with passives low the bench stopped after N = 12: `pump: ripple_13: the ripple is not periodic after 20 cycles (6.161e-06 V, 5.812e-06 V)`. Its two last cycles differed by 5.8 %, against the 2 % that its periodicity test allows, on a ripple about 800 times smaller than one that would reach -35 dBc. On the new detector every N finished at every crossing.

### Preset from 0 V

Preset deck: bias, pump preset and filter from 0 V, vctrl against the settled vmid when the first count starts at 3 us (design review R15: within 10 mV).

| Crossing | Settled vmid (V) | vctrl_error_mv | vmid_error_mv | vctrl_settle_us | Met |
|---|---|---|---|---|---|
| ss cold | 0.8077 | -4.34 | -1.92 | 2.39 | met |
| ff hot | 0.8060 | -0.08 | -0.06 | 1.28 | met |
| ss, passives low | 0.8049 | -0.16 | -0.10 | 1.39 | met |
| ff, passives high | 0.8952 | -1.23 | -1.01 | 1.91 | met |

### Phases

Phases bench (bench/phases.py): the ring and its eight buffers with their lane loads at 800 MHz, band and vctrl found at the crossing. The specification allows 6 ps of adjacent-phase spacing error.

| Crossing | Band | vctrl_v | frequency_mhz | spacing_error_rise_ps | spacing_error_fall_ps | spacing_error_ps (at most 6) | Met |
|---|---|---|---|---|---|---|---|
| ss cold | 14 | 0.8400 | 799.97 | 0.18 | 0.24 | 0.24 | met (signoff) |
| ff hot | 10 | 0.8213 | 799.96 | 0.10 | 0.10 | 0.10 | met (signoff) |
| ss, passives low | 12 | 0.7994 | 799.87 | 0.15 | 0.23 | 0.23 | met |
| ff, passives high | 13 | 0.8080 | 800.18 | 0.08 | 0.10 | 0.10 | met |

### Detector

Detector bench, on the schematic. The detector's configuration holds the drawn cell's reset overlap to 150 to 400 ps. The reset gate is sized on the extracted cell, and the detector's note gives the schematic alone a shorter pulse (150 against 255 ps at tt), so the schematic's pulse here is a lower bound. No pe read and no pulse while disabled may be wrong.

| Crossing | reset_min_ps | reset_max_ps | gain_error_pct | complement_skew_ps | crossing_offset_mv | pe_errors | pe_threshold_ns | disabled_pulses | power_mw | Met |
|---|---|---|---|---|---|---|---|---|---|---|
| ss cold | 210.4 | 215.1 | 9.93 | 2.8 | 28 | 0 | 1.5 | 0 | 0.040 | met |
| ff hot | 152.1 | 164.1 | 4.75 | 1.9 | 24 | 0 | 0.8 | 0 | 0.046 | met |
| ss, passives low | 205.2 | 215.4 | 8.66 | 10.5 | 106 | 0 | 0.9 | 0 | 0.042 | met |
| ff, passives high | 123.1 | 127.5 | 3.71 | 4.4 | 74 | 0 | 1.1 | 0 | 0.050 | reset below 150 ps on the schematic |

gain_error_pct (the mean up width less the mean dn width against +-200 ps) is 3.7 to 9.9 %, as the detector's note gives for the one-gate reset.

### Bias

Bias bench, with ib_cp into an nfet diode, ib_ring held at 1.25 V and vmid loaded by 75 pF. The current must be within 1 % by the end of the 2 us bias wait, and the ring mirror's gate filter must sit at or below 50 kHz (design review R7).

| Crossing | icp_ref_ua | iring_ma | vmid_v | vmid_rout_kohm | filter_pole_khz | start_us | stuck_start_us | settle_slow_us | off_supply_na | bias_power_mw | Met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss cold | 8.70 | 0.848 | 0.808 | 3.12 | 26.8 | 0.81 | 0.83 | 36.2 | 0.07 | 0.316 | met |
| ff hot | 10.49 | 1.054 | 0.806 | 2.54 | 32.7 | 0.80 | 0.79 | 28.5 | 89.5 | 0.389 | met |
| ss, passives low | 10.77 | 1.077 | 0.805 | 2.53 | 34.8 | 0.87 | 0.86 | 26.7 | 5.1 | 0.392 | met |
| ff, passives high | 9.38 | 0.940 | 0.895 | 3.13 | 25.0 | 0.68 | 0.73 | 38.6 | 0.15 | 0.384 | met |

With vdd ramped over 10 us and en tied to it, the block started at every crossing and ended at the currents above.

### Phase buffer

Phase buffer bench at 800 MHz, driven with a 1.3 V swing through 2 kohm and loaded by a lane and the tap. Its note sets the output edges (20 to 80 %) within 50 to 80 ps.

| Crossing | delay_ps, rise, fall | duty_pct | edge_rise_ps | edge_fall_ps | power_mw | input_ff | Met |
|---|---|---|---|---|---|---|---|
| ss cold | 234, 253 | 52.0 | 84.3 | 65.6 | 0.66 | 23.4 | not met (rise) |
| ff hot | 173, 189 | 51.8 | 63.9 | 67.2 | 0.71 | 25.4 | met |
| ss, passives low | 217, 245 | 52.7 | 75.1 | 77.7 | 0.68 | 24.5 | met |
| ff, passives high | 153, 148 | 50.4 | 55.8 | 45.2 | 0.82 | 25.4 | not met (fall) |

The wider first stage left the edges unchanged (the later stages set them) and tripled the input capacitance.

## Failures

The bias, the prescaler and counters and the loop filter met every target at every crossing, so none of them was changed. The misses below are in other blocks or in benches.

| Block | Crossing | Figure | Target | Cause |
|---|---|---|---|---|
| pfd | ff, passives high | reset_min_ps 123.1 on the schematic | 150 to 400 on the drawn cell | the reset gate is sized for the drawn cell's wire, and the extracted detector was not run at this crossing |
| ring and bias | ss, passives low | K_rel 0.28 /V at 1.15 V, 0.33 /V at 1.05 V | gain budget 0.65 of 0.62 /V, once vctrl drifts from vmid | supply node at 1.467 V, MVO and the bias's ring source out of saturation |
| phase_buffer | ss cold | edge_rise_ps 84.3 | 50 to 80 | not analysed |
| phase_buffer | ff, passives high | edge_fall_ps 45.2 | 50 to 80 | as at the ff corner (45 ps) |
| pump bench, first set | ss, passives low | spur_dbc for N = 13 to 16 not printed | a figure for every N | the ripple's periodicity test (2 %) failed at 5.8 % on a 6 uV ripple |
| tuning bench | ff, passives high, first set | slowest_vmid_mhz 303.6, K_rel 0.855 to 0.923 /V | a settled operating point | ngspice's transient fallback of the operating point |
| tuning bench | ff, passives high, commit 8c41fb0 | high_mhz 1058.38, overlap_pct 14.412 | a settled operating point | the transient fallback at 1.15 V; the bench now checks and settles the bias filter's start |
| ring, first set | ss cold; ff, passives high | step_max_pct 12.43, 12.96 with the narrower phase buffer | at most 12 (band plan) | high capacitors at -40 C; 11.05 and 11.30 with the wider buffer |

In the first set, at ff with passives high, the tuning bench's run at 0.85 V gave band 0 the frequency it has at 0.55 V (303.6 against 392.4 MHz). Its log shows that gmin and source stepping both failed and ngspice fell back to its transient operating point. That leaves the bias's ring gate filter unsettled, because the filter's time constant is about 6 us with fast low, and the bench held it so for the whole run: v(xbias.prf) stood 54 mV above v(xbias.pr), and the fixed current was 0.525 mA instead of 0.939 mA. The same fallback started both forced cases of the start-up bench at that crossing (1.80 ns against 1.43 ns with a settled bias, `python3 bench/crossings.py --held=ring_start`). The bias has one DC state there (no DC current flows through the filter, so prf equals pr), and with fast high for the operating point, as in the sequencer's bias wait, every level converged by gmin or source stepping and gave the 0.939 mA. The range and overlap rows of that run come from 0.55 and 1.15 V, whose operating points converged. The same bench with fast held high (`python3 bench/crossings.py --held=tuning`) agreed with the plain bench within 0.06 % in every frequency at the other three crossings and gave 392.4 MHz for band 0 at vmid. On the new phase buffer every operating point of the tuning and start-up benches converged without the fallback, and the held runs at ff with passives high agreed with the plain ones (start-up worst 1.50 ns in both, every frequency within 0.05 %), so the hazard depends on the circuit's numbers, not on the crossing. Only the divider deck at ff with passives high fell back to it again, and its counters are held reset before any period is counted.

On the design of commit 8c41fb0 the tuning bench at ff with passives high fell back to the transient operating point again, at 1.15 V, and v(xbias.prf) started 54.08 mV above v(xbias.pr). Band 15 read 1058.4 MHz at 1.15 V and the overlap 14.41 %, against 1249.6 MHz and 30.98 % with fast held, and nothing was printed. Every ring bench now checks the filter's start after each operating point, runs a start more than 1 mV off again with prm and prf at pr, and fails if it is still off (doc/notes/bias-filter-start.md). With that check the same command (`python3 bench/crossings.py --crossing ff_passives_high --bench tuning tuning_held --jobs 2`, schematic) gave the held run's figures:

| Run | low_mhz | high_mhz | overlap_pct | step_max_pct | bias_filter_offset_mv | Runs made again |
|---|---|---|---|---|---|---|
| tuning | 292.973 | 1249.43 | 30.986 | 11.727 | 0.0010 | 1, from +54.079 mV |
| tuning, fast held | 293.101 | 1249.57 | 30.975 | 11.727 | 0.0000 | 0 |

On commit aa58b57, with the band plates' holds and the 1 Tohm shunt on the tuning decks, the same command gave the held run's figures with no run made again: every operating point converged.

| Run | low_mhz | high_mhz | overlap_pct | step_max_pct | bias_filter_offset_mv | Runs made again | CPU (s) |
|---|---|---|---|---|---|---|---|
| tuning | 292.126 | 1223.55 | 31.730 | 11.024 | -0.0020 | 0 | 146 |
| tuning, fast held | 292.250 | 1223.77 | 31.709 | 11.021 | 0.0000 | 0 | 140 |

The other crossings and benches were not run again on the held plates.

## Not run

- The mismatch rows of the pump and phases benches (`--samples 0`).
- The model bench, the loop bench and the jitter estimate, whose figures need the fitted models at a corner and 3 to 40 minutes a run, were not run at the crossings. The K_rel compression at ss with passives low is therefore not yet judged against loop_bandwidth and phase_margin.
- Mismatch samples, the sf and fs corners and supply ramps other than the bias bench's were not run.
- The phase buffer's delay sigma and fmax of the divider were not run at the crossings.
- The drawn detector and pump (their extracted netlists) were run at the crossings only in the cp_settle deck at ss cold and ff hot.

## Rows proposed for the project

| Case | Row | Why | Cost a corner |
|---|---|---|---|
| preset at -40 C and 105 C | preset.vctrl_error_mv within -10 to 10 mV, `at = {temp = [-40, 105]}` | ss cold is the worst case of R15 (-4.3 mV) and no row holds it | about 8 s |
| band step at -40 C | tuning.step_max_pct at most 12, `at = {temp = [-40, 105]}` | the step is largest at -40 C with high capacitors, 0.7 % inside the band plan | two more tuning runs, about 6 minutes of CPU |
| phase buffer edges at -40 C | the phases bench's edge rates, at both temperatures | the rise edge misses at ss cold | with the phases bench |
| detector overlap at ff, 1.89 V, -40 C with high passives | the detector configuration's overlap row on the extracted cell, with model lines whose res and cap go against the transistors | the schematic's overlap is shortest there (123 ps) | one run of the overlap bench |
| held band at ss with passives low | the model bench's held-band cases, with model lines whose res and cap go against the transistors | K_rel falls to 0.28 /V at the top of the window | one held case |

signoff's corners cannot set passives against the transistors, so the last two cases need a command bench that moves the header's res and cap lines, as `moved_models` in bench/sim.py moves its temperature and supply.
