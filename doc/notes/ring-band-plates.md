# Band capacitor plates

Each band capacitor of the ring (cap_mim_m3_1 from node phK to its bottom plate bkKB) has a hold of its own: a minimum nfet_01v8_lvt (MHKB, W 0.42 um, L 0.15 um) from the plate to the same ring node, gated by the band bit itself. A set bit opens the switch MBKB to vss and closes the hold, so the capacitor's two plates are joined and it carries no charge. A clear bit closes the switch and opens the hold, and the capacitor loads the node as before. No plate is left without a DC path in either state, so the plate never swings below vss and every ring bench starts from its plain operating point.

Before the holds an open plate floated on the switch's drain junction. The ring's swing took it about 0.5 V below vss, the junction conducted, and the plate climbed over tens of microseconds, so the ring's frequency crept up (doc/notes/loop-frequency.md). The benches hid this with initial conditions on the open plates, which are now gone.

## Hold

| Device | Size | Gate | Between | State with the bit set | State with the bit clear |
|---|---|---|---|---|---|
| MBKB | nfet_01v8, 0.84 um per unit, L 0.15 um | bandbB | plate and vss | off | on, plate at vss |
| MHKB | nfet_01v8_lvt, W 0.42 um, L 0.15 um | bandB | ring node and plate | on, plate at the node | off, 1.3 to 8 pA |

The hold sits across the capacitor, so it carries only the part of the swing that the capacitor does not pass to the plate, Cp / (C + Cp), about 5 %. Its impedance therefore hardly matters at 800 MHz. Whatever its conductance G, the node sees between the series capacitance C Cp / (C + Cp) and Cp, with a loss conductance of at most w Cp^2 / (2 C). The hold only has to give the plate a DC level and keep its own capacitance small, which a minimum device does. The lvt device still conducts near the top of the swing (38 kohm at 1.0 V at tt, against 514 kohm for nfet_01v8), and it carries less capacitance (0.94 fF on and 0.28 fF off at tt, against 1.12 and 0.33 fF).

## Hand calculation

Unit capacitor 2.41 x 2.41 um, which the kit's model widens by 0.15 um a side (0.245 um at cap high, 0.055 um at cap low) at 2.0 fF/um2 (2.23 high, 1.78 low). The plate capacitance Cp, the hold's resistance and leakage come from single-device runs of the kit's models at each corner (operating point and a 1 GHz AC point; design runs, not in the tree).

| Figure | tt | ss | ff |
|---|---|---|---|
| unit (LSB) capacitance C (fF) | 13.1 | 15.7 | 10.8 |
| LSB impedance at 800 MHz (kohm) | 15.2 | 12.7 | 18.4 |
| MSB (8 units) impedance at 800 MHz (kohm) | 1.90 | 1.58 | 2.30 |
| plate capacitance Cp per unit, switch off, plate at 0.3 V (fF) | 0.70 | 0.78 | 0.62 |
| hold resistance, node and plate at 0.05 V (kohm) | 2.61 | 3.94 | 1.91 |
| hold resistance, node and plate at 1.0 V (kohm) | 38 | 356 | 7.4 |
| settling time constant of the MSB plate, R(0.05 V) x 8 (C + Cp) (ns) | 0.29 | 0.52 | 0.17 |
| settling time constant of the LSB plate (ns) | 0.036 | 0.065 | 0.022 |
| largest loss conductance w Cp^2 / (2 C) at 800 MHz, LSB / MSB (uS) | 0.09 / 0.75 | 0.10 / 0.78 | 0.09 / 0.71 |
| hold leakage with the switch closed, node at 1.3 V (pA) | 1.9 | 8.0 | 1.3 |

Every plate settles within a fraction of one ring period, so nothing is left to drift once the ring runs. With the switch closed the hold is off. The 32 holds then draw 0.26 nA at most from the ring nodes, and the four holds of a node leave their drains (4 x 0.28 fF at tt) on it, under 0.4 % of its capacitance in band 0 (about 300 fF). With the switch open each hold adds its channel and both junctions (0.94 fF at tt) to its node, and the plate's own capacitance now loads the node in full rather than in series with the capacitor (5 % more), so band 15, whose nodes carry least, slows by about 2 %.

A resistor hold fails on one of two counts. To a fixed voltage it must be far above the LSB's 15 kohm, and in band 0 it draws its voltage through every closed switch: 32 holds of 0.5 Mohm to vmid draw 54 uA from vmid's divider of about 5.5 kohm, about 0.3 V. To the plate's own node it draws the node's mean, about 0.65 V, through every closed switch, 83 uA of the ring's 1.6 mA for 250 kohm. res_high_po of 250 kohm is 250 um long at W 0.35 um and carries 8.7 fF to substrate, half at each end.

## Candidates

The oscillator at 0.85 V with the drift bench's circuit (bias with fast high, phase buffers, lane loads, prescaler on tap 0), frequency of ph0 - ph4 20 to 40 ns after en in bands 0 and 15, and the lowest voltage of the MSB plate of ph0 in band 15 (design runs with the holds added to the committed netlist, scripts not in the tree, schematic). CPU is that of the short run at tt, within about 15 % from run to run on the shared machine.

| Hold | band 0 tt / ss / ff (MHz) | band 15 tt / ss / ff (MHz) | MSB plate low, tt (V) | CPU tt (s) |
|---|---|---|---|---|
| none (floating, committed) | 437.6 / 332.2 / 582.1 | 1038.9 / 858.5 / 1268.8 | -0.470 | 23.2 |
| nfet_01v8 0.42/0.15 to its node | 435.8 / 330.8 / 579.7 | 1014.5 / 839.0 / 1237.6 | -0.034 | 24.4 |
| nfet_01v8_lvt 0.42/0.15 to its node | 436.0 / 331.0 / 580.1 | 1017.9 / 842.0 / 1241.5 | -0.033 | 24.1 |
| res_high_po 250 kohm to its node | 386.6 | 722.3 | +0.074 | 24.1 |
| res_xhigh_po 250 kohm (W 0.35, L 33.9) to its node | 422.9 | 984.1 | +0.011 | 36.4 |

The held plates reach 33 to 34 mV below vss at the bottom of the swing, against 470 mV for the floating one. The res_xhigh_po hold's body expression is evaluated at every iteration and took 57 % more CPU on the short run. The nfet_01v8 hold met the drift row (0.0007, 0.0019 and 0.0005 % at most at tt, ss and ff) but was replaced by the lvt device, below.

## Operating point at ff

With the nfet_01v8 hold, the start-up bench's forced case in band 15 at ff found no operating point by gmin or source stepping and fell back to ngspice's transient one, which left the bias's ring filter (prf) 36.6 mV from its diode node, so the ring started on the wrong current (0.617 ns against 0.555 ns). With the lvt hold the same happened to the tuning bench's first sweep at ff, which read band 0 at 0.55 V as 365 MHz against 457 MHz. In both decks the nodes that differed from a converged point were the prescaler's dynamic nodes, which have no DC path. The oscillator decks already carry rshunt=1e12 for this (doc/notes/loop-operating-point.md), and the same option (tuning.SHUNT) now goes on every tuning and start-up deck. With it every operating point of those decks converged at the three corners, and the figures are those of the converged points.

## Drift row

bench/ring_drift.sp holds the bias's fast high through the run, so the ring mirror's filter is shorted and its 8 us pole cannot drift in the windows. The ring runs at 0.85 V with its eight phase buffers, tap dummies and wire estimates as spice/vco.spice holds them (included into the deck), the lane loads, and on tap 0 the dummy of the prescaler's clock input in place of the prescaler, from a plain operating point with en rising at 1 ns. Each run holds one band (every bit alike, set by the deck's parameter band), and the row runs bands 0 and 15 as runs of their own (at = {band = [0, 15]}), 2 us each at the tuning bench's 15 ps largest step. The frequency of ph0 - ph4 is counted over whole periods between the first and last rising zero crossings in 0.5 to 0.7 us and in 1.8 to 2.0 us after en, and drift_pct is the size of their relative difference. The band_plate_drift row holds it at 0.02 % at every corner.

A 30 ps largest step moved the committed ring's drift at tt in band 15 from 0.05717 to 0.05718 % and saved no CPU, because the truncation error sets most steps there. Over 0.3 us at ff, 25 and 35 ps took 14 and 9 % more CPU than 15 ps in band 0, and 25 ps 12 % more in band 15, so the deck keeps 15 ps. Over 0.3 us of band 15 (design runs), the prescaler's dummy in place of the prescaler took 12 % less CPU at tt and left the frequency unchanged to six digits, and a reltol of 3e-3 took about 40 % less at ff and moved the drift between two windows of that run from 0.03364 to 0.03381 %, so the deck carries both. Without the lane loads the same run took a quarter less CPU with the same frequency to six digits, but the phase buffers keep their real loads.

The first deck (both bands in one run, the prescaler on tap 0, default reltol), `signoff sim signoff/pll.toml ring_drift --corner c`, schematic (CPU is the run's time, one ngspice process on one thread):
The deck as committed, in the clean-clone CI of commit 972904b (`signoff run signoff/pll.toml`, schematic; ngspice's own time for the run, every core busy):

| Corner | band 0, 0.5-0.7 / 1.8-2.0 us (MHz) | drift_pct | band 15, 0.5-0.7 / 1.8-2.0 us (MHz) | drift_pct | time (s), band 0 / 15 |
|---|---|---|---|---|---|
| tt | 434.982 / 434.980 | 0.00053 | 1015.53 / 1015.52 | 0.00046 | 464 / 496 |
| ss | 330.290 / 330.283 | 0.00212 | 840.357 / 840.341 | 0.00193 | 439 / 461 |
| ff | 578.833 / 578.833 | 0.00004 | 1237.99 / 1237.99 | 0.00032 | 489 / 609 |

The first deck on the committed ring (floating plates, no initial conditions) fails the row at every corner:

| Corner | band 0 drift_pct | band 15, 0.5-0.7 / 1.8-2.0 us (MHz) | band 15 drift_pct |
|---|---|---|---|
| tt | 0.00050 | 1038.4 / 1039.0 | 0.0572 |
| ss | 0.00240 | 859.085 / 859.858 | 0.0900 |
| ff | 0.00010 | 1267.953 / 1268.418 | 0.0367 |

Each run takes 7 to 10 minutes in a full CI, so the bench carries minutes = 45. Most of it is the 2 us that the row asks for in each band at about 60 time points a period.

## Effect on the other ring benches

`signoff sim signoff/pll.toml BENCH --corner c`, schematic, on the committed tree (before) and with the holds and the shunt (after). Each pair of runs ran side by side on the shared machine, so both saw the same load; CPU seconds still move by 10 to 20 % from one pair to the next.

| Tuning figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| low_mhz | 347.46 | 346.21 | 265.77 | 264.84 | 459.00 | 457.33 |
| high_mhz | 1221.2 | 1197.8 | 1001.8 | 983.37 | 1495.7 | 1465.5 |
| overlap_pct, smallest | 29.60 | 30.28 | 27.14 | 27.79 | 31.69 | 32.42 |
| slowest_vmid_mhz (band 0) | 438.00 | 436.45 | 332.31 | 331.15 | 582.96 | 580.88 |
| fastest_vmid_mhz (band 15) | 1039.5 | 1018.7 | 858.78 | 842.11 | 1269.9 | 1243.0 |
| step_max_pct at vmid | 9.05 | 8.50 | 10.31 | 9.76 | 7.81 | 7.25 |
| krel_min_per_v / krel_max_per_v | 0.617 / 0.647 | 0.618 / 0.647 | 0.596 / 0.626 | 0.600 / 0.626 | 0.634 / 0.665 | 0.637 / 0.665 |
| power_mw | 3.216 | 3.215 | 2.582 | 2.582 | 4.050 | 4.051 |
| CPU (s) | 119.2 | 124.3 | 146.4 | 160.7 | 157.8 | 163.5 |

Band 0 slows by 0.35 % and band 15 by 1.9 to 2.1 % at vmid, so every row keeps its margin (low_mhz at most 600, high_mhz at least 800, overlap at least 5 %) and the largest step between adjacent bands at vmid falls, because the fast bands gained fixed capacitance. The bands were not re-centred. At ss band 15 still runs 842 MHz at vmid (679 to 983 MHz over the window), and at ff band 0 runs 457 to 691 MHz over the window.

| Start-up figure (ns) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| start_ns_band0_forced | 1.331 | 1.335 | 1.752 | 1.757 | 1.012 | 1.015 |
| start_ns_band0_latched | 1.333 | 1.337 | 1.763 | 1.768 | 1.010 | 1.014 |
| start_ns_band15_forced | 0.734 | 0.673 | 0.924 | 0.823 | 0.594 | 0.555 |
| start_ns_band15_latched | 0.694 | 0.670 | 0.866 | 0.821 | 0.566 | 0.552 |
| start_ns_bias_powerup_band8 | 0.987 | 0.970 | 1.270 | 1.243 | 0.770 | 0.759 |
| start_ns_worst | 1.333 | 1.337 | 1.763 | 1.768 | 1.012 | 1.015 |
| CPU (s) | 51.3 | 58.9 | 59.9 | 64.7 | 53.4 | 57.3 |

The divider bench at tt, before and after: ring_fastest_mhz 1227.2 and 1198.6, freq_mhz 1350.0 and 1318.4, errors 0 and 0, reset_edges 0 and 0, latency_ns 1.675 and 1.838 (it includes the alignment to the slower input), power_mw 0.1084 and 0.1084, CPU 71.9 and 73.6 s.

Against runs of the same tree without the shunt, side by side, the shunt moved no band frequency by more than 0.03 MHz at tt and ss or 0.32 MHz at ff (apart from the first sweep at ff, which it mended), no start time, and the CPU by -12 to +6 %. In the same pairs the holds took 2 to 15 % more CPU than the committed tree.

## Not run

The loop, model, jitter, pump and phases benches have not been run on the held plates. No mismatch, extracted or layout run was made, and the holds are not drawn. The model's fitted ring rows come from the tuning deck and move with it.
