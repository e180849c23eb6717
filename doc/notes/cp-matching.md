# Pump matching and the static phase error with mismatch

The static phase error of a sample is the feedback offset at which the detector and pump deliver no net charge in a reference cycle (Static phase error and reference spur). With mismatch the eight fixed-seed samples of the pump bench read up to 34.1, 38.0 and 29.5 ps at tt, ss and ff against nominal offsets of 9.07, 4.94 and 9.95 ps, and the aim is 30 ps on the schematic, half of the 60 ps limit, so that the other half is left for extraction.

## Hand estimate

Both outputs of the detector are on for the reset pulse in every cycle, so a difference between the up and down currents delivers a charge that the loop cancels by an offset of the relative difference times the pulse width. The replica amplifier makes the replica's up current equal its down current, so the up and down currents of the pump differ by the mismatch of the source M14 against the replica source M20, and of the sink M19 against the replica sink M23. The common mirror M1 sets both and cancels. The sigma of a 4 um² unit is taken as 3 % of current (design review R20), and scales with one over the root of the gate area.

| Device | Before, gate area and sigma | After, gate area and sigma |
|---|---|---|
| M20, replica source | 4 um², 3.0 % | 9 um², 2.0 % |
| M14, source | 20 um², 1.34 % | 45 um², 0.89 % |
| M23, replica sink | 4 um², 3.0 % | 14 um², 1.6 % |
| M19, sink | 20 um², 1.34 % | 70 um², 0.72 % |
| up against down current | 4.65 % | 2.81 % |
| offset sigma, times the tt reset pulse | 11.8 ps (254 ps) | 6.5 ps (230 ps) |

The other contributors are smaller.

| Contributor | Estimate |
|---|---|
| switch channel charge | Cox of about 8.3 fF/um² over 1.75 um² of up switch gives 3.7 to 13 fC, growing with vctrl, against about 2 fC of the old down switch. Only the share that the two sides split unequally into out remains, and 1 fC is 10 ps. The nominal offset's change over the window (6.8 ps before) measures it. |
| detector delay mismatch | two paths of about five gates at the minimum length, a few ps of sigma |
| buffer amplifier offset | about 4 mV of sigma on the dump node, shared into about 40 fF of up_drain and down_drain: 0.16 fC, 1.6 ps |
| matching amplifier offset | moves both currents through their output resistance, about 0.1 % of current, 0.2 ps |

With the larger units the current share falls from about 12 to about 6 ps of sigma, so the worst of eight samples (about 1.5 to 2 sigma from the mean) should lie near 12 ps plus the nominal offset.

## Design

| Device | Before | After |
|---|---|---|
| M14, source | 5 x pfet_01v8_lvt W 8 um, L 0.5 um | 5 x W 12 um, L 0.75 um |
| M20, replica source | 1 x W 8 um, L 0.5 um | 1 x W 12 um, L 0.75 um |
| M1, M53, diode and buffer sink units | nfet_01v8 W 2 um, L 1 um | W 4 um, L 2 um |
| M19, M23, sink and replica sink units | nfet_01v8 W 2 um, L 1 um | W 3.5 um, L 2 um (87.5 uA, Detector and pump gain near lock) |
| M2, M24, M38, half units | W 1 um, L 1 um | W 2 um, L 2 um |
| M54 to M57, switch gate dummies | none | on the replica's source nodes (Switch gate load on the detector's outputs) |
| M17, M18, down switches | 5 x nfet_01v8 W 0.42 um, L 0.15 um | 5 x W 1 um, L 0.35 um |
| M22, replica down switch | 1 x W 0.42 um, L 0.15 um | 1 x W 1 um, L 0.35 um |

Every unit keeps its width over length, so the saturation voltages and the headroom at the window ends stay as they were. The down switches now have the gate of the up switches (W 1 um, L 0.35 um), so the two sides carry equal channel charge near the window centre. The nfet's charge falls and the lvt pfet's rises as vctrl rises, so they are equal only there. The detector's reset path is widened to shorten the reset pulse (Phase-frequency detector, pfd: reset pulse too long).

## Attempts

Each row is the pump bench, `signoff sim signoff/pll.toml pump --corner c -j 1 --out build/signoff/X_c`, schematic, nominal phase_error_ps and the worst of the eight mismatch samples (ps).

| Design | Reset pulse, tt / ss / ff (ps) | Nominal, tt / ss / ff | Worst sample, tt / ss / ff |
|---|---|---|---|
| as it was, no dummies | 254 / 327 / 201 | 9.07 / 4.94 / 9.95 | 34.1 / 38.0 / 29.5 |
| G: dummies, equal switches, source 16 um² and sink 8 um² units, detector output chain widened | 267 / 340 / 213 | 11.02 / 9.40 / 10.66 | 22.03 / 22.72 / 20.38 |
| H: G with the reset path widened | 230 / 296 / 180 | 11.74 / 11.51 / 12.22 | 20.69 / 21.32 / 18.75 |
| H with source units of 9 um², dummies on the switches' source nodes | 230 / 296 / 180 | 11.48 / 10.69 / 10.78 | 22.34 / 23.81 / 20.19 |
| kept: the dummies on the replica's source nodes, sink units of 7 um² | 230 / 296 / 180 | 14.01 / 11.06 / 13.75 | 25.42 / 25.19 / 22.80 |

The sixteen um² source units of G and H met the aim, but the gate of the five sources and the replica on up_gate rose to about four times its old capacitance, and the matching loop's second pole moved down with it. A 20 mV step on out then overshot the replica by 6.2 % and the dump node by 8.2 % at ff 1.71 V 105 C (against 0.33 and 0.59 %), and 3.7 and 3.6 % at ss with low passives (`CORNER=ff VDD=1.71 TEMP=105 python3 bench/pump_dc.py`, schematic). A Miller capacitor of 22 x 22 um in the matching loop held the replica to 0.94 %, but the slower replica loop left the dump node 12 to 23 % over its settled value 36 ns after the step. Units of 9 um² (W 12 um, L 0.75 um) gave 0.36 % and 1.99 % there, and were kept.

With the dummies the detector's output chain was first widened two times throughout, then three times in its output inverters, with 4 and 5 dummy units of each kind; Pump switch gate load gives those skews. Widening the reset path's taps and its isolating inverter on the flip-flop output was tried with and without the set path of the output latch widened. Without the taps widened the gain error reached 3.5 % at tt and 5.7 % at ss, and with the latch's set path widened the pulse grew back to 262 ps at tt, so the kept design widens the taps, the NOR, the inverter and the NAND of the reset path two times.

## Results

`signoff sim signoff/pll.toml pump --corner c -j 1`, schematic, the committed detector and pump. Each figure is the largest magnitude over the window; the earlier pumps' tables by level and sample, and the committed pump's nominal tables by level, are in Static phase error and reference spur.

| Figure | tt | ss | ff |
|---|---|---|---|
| phase_error_ps, nominal, dummies on the switches' source nodes, fb a 55 ps tanh edge from 50 ohm | 11.48 | 10.69 | 10.78 |
| worst of the eight mismatch samples, the same (ps) | 22.34 | 23.81 | 20.19 |
| phase_error_ps, nominal, the same, fb through the counters' output stage | 9.79 | 10.67 | 12.12 |
| worst of the eight mismatch samples, the same (ps) | 18.43 | 24.05 | 13.13 |
| phase_error_ps, nominal, as committed (dummies on the replica's source nodes, 87.5 uA, fb through the counters' output stage) | 11.07 | 11.61 | 9.25 |
| worst of the eight mismatch samples, as committed (ps, aim 30, limit 60) | 22.10 | 25.52 | 17.68 |
| sample sigma of the zero-charge offset at 1.15 V, as committed (ps) | 6.78 | 8.74 | 5.28 |
| the same, pump and detector before the matching (ps) | 15.9 | 20.4 | not run |
| reset_pulse_ps, aligned (`CORNER=c python3 bench/pfd.py`) | 230 | 296 | 180 |
| mismatch_max_pct, nominal (`CORNER=c python3 bench/pump_dc.py`) | 0.049 | 0.060 | 0.057 |

The sample sigma at tt, 6.8 ps, is near the hand estimate of 6.6 ps for the current share alone with the sink units of 7 um², so the current mismatch still sets most of it. Before the matching the samples' sigma was 15.9 ps at tt against 11.8 ps by hand, so the hand estimate missed a share of the old pump, most likely the small down switches (0.063 um² a unit), whose threshold spread moves their channel charge and drop, or a unit sigma above 3 %. The before figures come from the same command on the committed tree before these changes (`--out build/signoff/base_c`, -j 3). The worst sample (the fourth at every corner) lies 7 to 13 ps beyond the nominal offset at 1.15 V (-8.7, -10.6 and -10.5 ps at tt, ss and ff), and the aim of 30 ps is met at every corner with 4.5 to 12 ps to spare.

The bench drives fb through a copy of the counters' buffered output stage, which rises in 44, 55 and 41 ps at tt, ss and ff (Static phase error and reference spur, Feedback edge), and the samples draw the same mismatch as with the former 55 ps edge.

The model fits the detector and pump's charge against offset near lock from the same cells, so its fitted delays and charge follow this change. With the gate dummies first placed on the switches' source nodes, that fit showed the detector and pump's gain near lock about twice the pump current, which the dummies' placement caused and the replica's source nodes cure (Detector and pump gain near lock).
