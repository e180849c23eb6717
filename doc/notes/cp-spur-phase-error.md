# Static phase error and reference spur

The pump bench (`python3 bench/pump.py`, signoff bench pump) runs the detector, the pump and the loop filter on transistors with the bias cell, as in pll_core and with its wire estimates. It prints the counters' feedback edge (feedback_fb_rise_ps and the drive's edges), the static phase error over the control window (phase_error_ps) and the reference spur for every N (spur_dbc, one value each for N = 12 to 16), with the CPU seconds of the whole run and of its parts (phase_cpu_s, ring_cpu_s, ripple_cpu_s). Nothing is trimmed. A mismatch sample (its models carry the mismatch switch) measures the static phase error only, because no row judges the spur with samples.

## Static phase error

The phase error comes from one run of bench/pump_charge.sp, the deck that model/fit.py also uses. The pump's output is held by a source at each level of the control window, 0.55 to 1.15 V in steps of 0.1 V, the pump is enabled and settled at the operating point, and the detector is released 10 ns before the first ref edge. ref comes from 50 ohm with 100 ps edges, and fb from a copy of the counters' output stage (Feedback edge). The bench runs the deck with `set central = 1`: after a warm-up cycle at -60 ps, fb is 60 ps early, on time and 60 ps late, one cycle each, and the deck prints each cycle's offset (read at mid-swing at the detector's inputs) and its charge into the held output over one reference period centred on the ref edge. The zero of the charge is interpolated between the two cycles either side of it (measure.zero_crossing). A level whose charge keeps its sign over the three cycles is run again with the deck's whole coarse pass, -300 to +300 ps. phase_error_ps is the largest magnitude of the zero-charge offsets over the window, and phase_error_signed_ps the same offset with its sign (positive is fb late).

The deck runs under a tight truncation error (trtol 1, reltol 1e-4) on KLU. KLU gave the same zero-charge offsets to the printed 0.001 ps as the default solver at tt.

Before this deck the bench drove fb through 50 ohm with a linear 100 ps edge (60 ps from 20 to 80 %), stepped it to -60, -20 and +20 ps and made a secant run at the interpolated zero. The zero-charge offset depends on the shape of the fb edge, not only on its rise time, and by a different amount at each corner. On the tanh edge the offsets moved by -0.30 ps for each ps of fbrise at tt, -0.35 to -0.38 ps at ss and -0.21 to -0.24 ps at ff, and the fbrise that met the linear edge's offsets on average over the window was 54.7 ps at tt, 51.8 ps at ss and 60.5 ps at ff (runs of the deck with fbrise from 40 to 70 ps and of the former bench's own search, `CORNER=c`, schematic, on the pump before its matching). No single rise matches all three within 0.5 ps. 55 ps kept every level within 1.3 ps, so the bench took 55 ps, in the ripple runs too, until the counters' output was buffered. The counters' own edge then (about 150 ps) gave offsets of -24.7 to -31.7 ps over the window at tt (the deck as model/fit.py runs it, four levels with the dense pass, `CORNER=tt`, schematic, the pump before its matching), so that faster edge was not the loop's (Feedback edge and the loop's offset).

## Feedback edge and the loop's offset

The loop bench's transistor runs settle at a static offset of -33, -46 and -23 ps at tt, ss and ff (Sign of the pump's correction at ss and ff), while this bench reads about -11 ps at the lock points. The difference is the rate of the feedback edge against that of the reference edge. In the loop fb comes from the counters' output stage, whose edge rises in 153, 183 and 132 ps (20 to 80 %) at tt, ss and ff, against the reference's 60 ps. The detector's flip-flops switch away from mid-swing, so a slower edge reaches their threshold later than its mid-swing crossing, and the loop settles with fb earlier by that difference. Runs of this bench's charge deck with the earlier matched pump (Earlier pumps) and the detector, schematic, zero-charge offset over the window (ps):

| Corner | fb 20 to 80 %, ref 20 to 80 % | 0.55 V | 0.85 V | 1.15 V | largest |
|---|---|---|---|---|---|
| tt | 55 ps tanh, 60 ps linear (the former bench) | 6.84 | -5.81 | -11.48 | 11.48 |
| tt | 153 ps tanh, 60 ps linear | -22.23 | -31.61 | -35.23 | 35.23 |
| tt | 153 ps tanh, 153 ps linear | 8.96 | -3.35 | -9.14 | 9.14 |
| ss | 183 ps tanh, 60 ps linear | -30.58 | -43.01 | -46.38 | 46.38 |
| ss | 183 ps tanh, 183 ps linear | 10.96 | -3.11 | -7.49 | 10.96 |
| ff | 132 ps tanh, 60 ps linear | -14.91 | -22.19 | -26.72 | 26.72 |
| ff | 132 ps tanh, 132 ps linear | 7.71 | -2.75 | -10.06 | 10.06 |

The runs were made with bench/pump.py's phase_error on a copy of bench/pump_charge.sp whose reference source had the longer linear edge, `CORNER=c`, one ngspice run a case. With equal edges at both inputs the offsets return to within 4 ps of the bench's own, whatever the edge rate, so the pump and the detector's two paths agree and the loop's offset comes from the edges. The bench's former 55 ps feedback edge was close to its 60 ps reference edge, so its static phase error was that of equal input edges. With the counters' edge against this reference the nominal offset reaches 35, 46 and 27 ps at tt, ss and ff, and with the samples' sigma of 5 to 8 ps the worst of eight would have exceeded the 30 ps aim at every corner and could have reached the 60 ps limit at ss. An input stage that switches at mid-swing does not remove it. In a design run with two inverters in front of each of the detector's clock inputs (the first nfet 0.84 um and pfet 2.1 um, the second 0.84 / 1.68 um), netlisted by hand and not kept, the counters' edge at tt still gave -16.9 to -30.5 ps over the window, against 8.2 to -10.1 ps with the bench's edge, because a gate's delay itself grows with the transition time at its input. What removes the difference is equal edges at the two inputs, a feedback edge from the counters' output stage as sharp as the reference's, or the reference passed through a copy of that stage. The counters now buffer their output NOR with two inverters, so that fb rises in 44, 55 and 41 ps at tt, ss and ff (divider-design.md, Output buffer), and the bench drives fb through a copy of that stage (Feedback edge). What the loop sees also depends on the reference edge that the chip delivers, which the specification does not give. The benches keep the 50 ohm source with 100 ps edges.

## Feedback edge

The bench drives fb as the counters do. A short run of the counters alone at the corner measures their edge: N = 16, the clock at 200 MHz from 50 ohm with 100 ps edges through an inverter of the prescaler's output size (1.68/0.84 um), rst released after three rising clock edges, on fb the disabled detector's input and pll_core's 10 fF wire estimate, and on fb_logic the logic's clock root and 50 fF of route (divider-fb-logic.md). It gives the 20 to 80 % fall and rise of the counters' drive into their output stage (fqb), fb's rise, and the stage's delay from the drive's fall to fb's rise at mid-swing. In the charge deck and the ripple runs fb then comes from a copy of the output stage, taken from the counters cell of the netlist being run with its fb_logic branch and that branch's load (closed_loop.output_stage, as the loop bench copies it), driven by a tanh wave with the measured fall and rise (closed_loop.drive_wave), low for a quarter of each period and led by the stage's delay, so that fb crosses mid-swing at the deck's offset. The deck still reads each cycle's offset at the detector's inputs. The copy is placed after the detector and pump in the deck, so that a mismatch sample draws their devices as it did with the plain source. A mismatch sample runs the counters and the copy with their own mismatch.

The first version released rst at 3 ns, before the first rising clock edge. The retimed reset had then not cleared the feedback flip-flop, and in four of the eight samples at tt that flip-flop came out of the operating point set, so fb pulsed at the release and the bench read a stage delay of -20.6 ns. The counters need rst for three prescaler cycles (Feedback divider, Counters), and the run now holds it over three.

| Figure (ps) | tt | ss | ff |
|---|---|---|---|
| feedback_fb_rise_ps | 44.45 | 54.86 | 40.56 |
| feedback_drive_fall_ps | 105.71 | 150.94 | 83.33 |
| feedback_drive_rise_ps | 206.33 | 252.51 | 170.79 |
| feedback_stage_delay_ps | 177.23 | 225.60 | 140.70 |

`signoff sim signoff/pll.toml pump --corner c --samples 0`, nominal, schematic, on the committed pump (the earlier matched pump gave the same figures). The probe run takes about 10 s of CPU.

## Reference spur

For every N the bench finds the band that the band search keeps: ring runs at this corner with the real bias, the eight phase buffers and their lane loads and the prescaler on the tap, at vmid (0.85 V), by successive approximation and then the nearer of the last code and the next faster one (oscillator.search). Every ring run of the bench goes to one ngspice session (oscillator.Held), which sets the band and the control voltage by their sources before each run. Every run starts from its plain operating point, whose iteration begins at the forced state at vmid (.nodeset). The open band plates are held at their ring nodes (doc/notes/ring-band-plates.md). The figures below were made while those plates floated and every run started them from the forced state at vmid, which moved a count of four periods by 2.4e-4 at vmid against a run that started only its own band's open nodes, and a run 0.075 V from vmid by 1.5e-4 (tt, band 9).

The search's trials count 4 periods from 6 ns, and 8 periods when a decision lies within 0.2 % of its threshold. A four-period count lay within 2.6e-4 of a 32-period one at five control voltages (tt, band 9). Each trial lasts for its count at 0.85 times the frequency expected from the codes already run (the period taken as a line in the code), or the target while fewer than two codes are known, and each run away from vmid at 0.85 times the band's frequency at vmid. The kept band's run at vmid and one more run of that band 0.075 V away on the side of its lock give a straight line, and its crossing of N x 50 MHz gives the lock vctrl and the ring's gain. A lock further than 0.075 V from vmid gets a third run there, and the line through the two outer runs. Against a quadratic through 0.70, 0.85 and 1.00 V counted over 16 periods, the line's gain differs by up to 2.6 % when the lock lies near vmid (ss, N = 12), which moves the spur by 0.23 dB, against a margin of over 50 dB to the limit. The lock vctrl lies within 0.9 mV of the quadratic's.

The ripple run holds the detector, the pump and the filter at that lock vctrl (every filter node starts there), with the ring's control port (20 fF) and the core's wire estimates on vctrl, and fb at the zero-charge offset interpolated at that vctrl from the phase error run. fb comes through the same copy of the counters' output stage as in the phase error run, because the ripple follows the offset closely: on the earlier matched pump at tt, N = 12, fb 1.2 ps late of its own edge's zero-charge offset raised the ripple by 24 %, and 1.2 ps early lowered it by 3 %. The run lasts 4 reference cycles (8 if needed), until the 50 MHz amplitude of vctrl in the last cycle agrees within 5 % with that in the cycle before. The amplitude A1 is taken over that last whole period, centred on a ref edge, after the chord between the window's ends is taken off, so that a slow drift of the filter does not read as ripple. By narrowband FM, spur_dbc = 20 log10(Kvco A1 / (2 fref)).

A microvolt ripple needs reltol 1e-5: at 1e-4 single cycles scattered by up to 30 % (ss, N = 13). At 1e-5 the single-cycle amplitudes settle by a factor of about 0.4 a cycle from the start. In the former bench's twelve-cycle runs, the cycles from the fifth on lay within 0.23 % of each other at every corner and N, and the fourth cycle 0.1 to 0.5 % below their settled value.

## Results

`signoff sim signoff/pll.toml pump --corner c --samples 0` at tt, ss and ff, one corner at a time, schematic of every block. The pump is the committed one, with the gate dummies M54 to M57 on the replica's source nodes, sink units of W 3.5 um and 87.5 uA (Detector and pump gain near lock). fb comes through the copy of the counters' buffered output stage (Feedback edge), and the ring's taps 1 to 7 carry the tap dummies of spice/tap_dummy.spice.

Zero-charge offset over the control window, nominal (ps, positive is fb late):

| vctrl (V) | tt | ss | ff |
|---|---|---|---|
| 0.55 | 1.219 | 2.073 | 0.800 |
| 0.65 | -1.424 | -1.393 | -1.276 |
| 0.75 | -4.685 | -5.404 | -3.720 |
| 0.85 | -8.097 | -9.248 | -6.311 |
| 0.95 | -10.529 | -11.347 | -8.499 |
| 1.05 | -11.067 | -11.612 | -9.246 |
| 1.15 | -10.490 | -10.594 | -8.683 |
| phase_error_ps (limit 60) | 11.067 | 11.612 | 9.246 |

The offset falls by 12.3, 13.7 and 10.0 ps from 0.55 V to 1.05 V at tt, ss and ff, and the largest magnitude lies at 1.05 V at every corner.

Reference spur, nominal (limit -35 dBc):

| Corner | N | band | lock vctrl (V) | gain (MHz/V) | zero-charge offset (ps) | ripple A1 (uV) | spur_dbc |
|---|---|---|---|---|---|---|---|
| tt | 12 | 7 | 0.8469 | 389 | -7.99 | 5.37 | -93.60 |
| tt | 13 | 8 | 0.8877 | 400 | -9.01 | 4.82 | -94.30 |
| tt | 14 | 10 | 0.8168 | 459 | -6.96 | 5.48 | -91.99 |
| tt | 15 | 11 | 0.8219 | 495 | -7.14 | 5.46 | -91.36 |
| tt | 16 | 12 | 0.8134 | 527 | -6.85 | 5.51 | -90.74 |
| ss | 12 | 11 | 0.8306 | 379 | -8.50 | 4.43 | -95.50 |
| ss | 13 | 12 | 0.8344 | 408 | -8.65 | 4.44 | -94.83 |
| ss | 14 | 13 | 0.8186 | 443 | -8.04 | 4.45 | -94.09 |
| ss | 15 | 14 | 0.7835 | 464 | -6.69 | 4.65 | -93.32 |
| ss | 16 | 14 | 0.8907 | 470 | -10.10 | 4.04 | -94.43 |
| ff | 12 | 1 | 0.8382 | 409 | -6.00 | 6.90 | -90.99 |
| ff | 13 | 3 | 0.8408 | 441 | -6.07 | 6.88 | -90.36 |
| ff | 14 | 5 | 0.8250 | 476 | -5.66 | 7.00 | -89.54 |
| ff | 15 | 6 | 0.8608 | 484 | -6.55 | 6.64 | -89.87 |
| ff | 16 | 7 | 0.8879 | 502 | -7.14 | 6.26 | -90.07 |

The worst spur is -89.5 dBc at ff and N = 14, 54.5 dB inside the limit. The ripple is steep in the offset near its own balance. On the earlier matched pump the offset interpolated from the three cycles of the phase error run lay a few ps early of that balance, so its spur figures read high. At tt and N = 12 there (schematic, design runs of bench/pump.py's ripple at that pump's lock point, where the interpolated offset was -1.44 ps) the ripple was 12.37, 8.09, 4.04 and 2.58 uV with fb at -2.64, -1.44, -0.24 and +0.96 ps, and with the 55 ps tanh edge of the former bench 4.60 and 2.36 uV at -5.63 and -4.43 ps, that edge's own interpolated offset and 1.2 ps later. The committed pump's ripple against the offset was not measured, and the interpolation is not changed here.

The eight mismatch samples were not run for this section. The worst samples of the committed pump are in Pump matching and the static phase error with mismatch (Results).

CPU seconds on one thread: 124.3, 108.6 and 185.2 s nominal at tt, ss and ff, of which the phase error took 31.0, 30.6 and 35.0 s, the ring runs 49.8, 37.2 and 103.0 s (13, 12 and 18 runs) and the ripple runs 43.6, 40.8 and 47.2 s, with the machine shared with other simulations.

## Earlier pumps

The tables of this section are from two earlier pumps, kept for the comparisons that the text and Pump matching and the static phase error with mismatch make.

| Pump | Switch-gate dummies | Down switches | Source / sink units | Current |
|---|---|---|---|---|
| before its matching | none | 5 x nfet_01v8 W 0.42 um, L 0.15 um | W 8 um, L 0.5 um / W 2 um, L 1 um | 100 uA |
| earlier matched pump | M54 to M57 on up_drain and down_drain | 5 x nfet_01v8 W 1 um, L 0.35 um | W 12 um, L 0.75 um / W 4 um, L 2 um | 100 uA |
| committed (Results) | M54 to M57 on replica_down and replica_up | 5 x nfet_01v8 W 1 um, L 0.35 um | W 12 um, L 0.75 um / W 3.5 um, L 2 um | 87.5 uA |

The earlier matched pump had the detector's widened output chain and reset path, as the committed one has.

### Earlier matched pump

`signoff sim signoff/pll.toml pump --corner c -j 1`, with the row's eight mismatch samples, schematic of every block, fb through the copy of the counters' buffered output stage and, in a run before the counters were buffered, from 50 ohm with a tanh edge of 55 ps.

Zero-charge offset over the control window, nominal (ps, positive is fb late), fb through the counters' output stage and, in brackets, the 55 ps tanh edge:

| vctrl (V) | tt | ss | ff |
|---|---|---|---|
| 0.55 | 9.789 (6.837) | 7.588 (7.949) | 12.121 (7.095) |
| 0.65 | 6.586 (3.704) | 3.633 (3.932) | 9.109 (4.399) |
| 0.75 | 2.679 (-0.354) | -1.030 (-1.094) | 5.783 (1.331) |
| 0.85 | -1.581 (-5.813) | -6.352 (-6.594) | 2.141 (-3.427) |
| 0.95 | -5.739 (-9.766) | -9.657 (-9.702) | -1.196 (-8.057) |
| 1.05 | -7.253 (-11.307) | -10.668 (-10.692) | -3.619 (-10.079) |
| 1.15 | -7.423 (-11.484) | -10.345 (-10.511) | -3.803 (-10.779) |
| phase_error_ps (limit 60) | 9.789 (11.484) | 10.668 (10.692) | 12.121 (10.779) |

With the 55 ps edge the offset fell by 18 ps over the window, against 7 ps on the pump before its matching, because the nfet down switches' channel charge falls as vctrl rises while the up switches' rises. The two are equal near 0.75 V. Against the 55 ps tanh edge the counters' edge moved every level by +2.9 to +4.2 ps at tt, by -0.36 to +0.24 ps at ss and by +4.5 to +7.0 ps at ff, where the counters' edge (44.45, 54.86 and 40.56 ps) is faster than 55 ps.

Static phase error with mismatch, phase_error_signed_ps of each sample (ps, limit 60 in magnitude, aim 30 on the schematic), fb through the counters' output stage:

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | worst | sigma at 1.15 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -9.81 | -13.70 | -11.39 | -18.43 | 10.49 | -10.09 | 8.27 | -10.75 | 18.43 | 5.90 |
| ss | -14.99 | -17.82 | -14.56 | -24.05 | 10.45 | -16.82 | -12.11 | -16.53 | 24.05 | 7.63 |
| ff | 11.55 | -9.68 | 7.82 | -13.13 | 11.95 | 8.37 | 12.69 | 10.96 | 13.13 | 4.76 |

The same with the 55 ps tanh edge:

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | worst | sigma at 1.15 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -13.10 | -17.06 | -15.59 | -22.34 | 7.66 | -14.33 | -10.66 | -15.10 | 22.34 | 6.22 |
| ss | -14.46 | -17.80 | -15.06 | -23.81 | 11.03 | -17.09 | -11.05 | -16.79 | 23.81 | 7.91 |
| ff | -10.81 | -15.13 | -14.54 | -20.19 | 7.05 | -11.75 | -8.59 | -13.10 | 20.19 | 5.13 |

The samples draw the same mismatch in the detector and pump with either edge, because the copy of the stage comes after them in the deck. In a first run that placed it before them, the samples drew other values, and the second sample at tt read +9.69 ps against -13.70 ps with the copy after them (the first of the two tables).

### Pump before its matching

`signoff sim signoff/pll.toml pump --corner c --samples 0` at each corner, and `--corner tt` and `--corner ff` for the eight mismatch samples, schematic of every block, on commit bd009c5 of this bench (commit 962dcb1 sizes the trials by the codes already run and gave the same figures at ff). The former bench's figures in brackets come from the same command on the bench before it (commit 66226d1), with the linear fb edge.

Zero-charge offset over the control window, nominal (ps, positive is fb late):

| vctrl (V) | tt | ss | ff |
|---|---|---|---|
| 0.55 | -2.290 (-2.207) | -0.283 (0.971) | -2.612 (-3.751) |
| 0.65 | -3.668 (-3.664) | -1.667 (-0.503) | -3.785 (-4.898) |
| 0.75 | -5.485 (-5.405) | -3.227 (-2.019) | -5.437 (-6.421) |
| 0.85 | -7.092 (-7.042) | -4.221 (-3.071) | -7.061 (-8.256) |
| 0.95 | -8.196 (-8.111) | -4.693 (-3.571) | -8.447 (-9.744) |
| 1.05 | -8.641 (-8.682) | -4.935 (-3.728) | -9.408 (-10.581) |
| 1.15 | -9.071 (-9.045) | -4.815 (-3.582) | -9.952 (-11.100) |
| phase_error_ps (limit 60) | 9.071 (9.045) | 4.935 (3.728) | 9.952 (11.100) |

The two edges agree within 0.09 ps at tt. At ss the tanh edge reads 1.12 to 1.25 ps earlier and at ff 0.98 to 1.30 ps later, the difference that no single fbrise removes.

Reference spur, nominal (limit -35 dBc):

| Corner | N | band | lock vctrl (V) | gain (MHz/V) | zero-charge offset (ps) | ripple A1 (uV) | spur_dbc |
|---|---|---|---|---|---|---|---|
| tt | 12 | 6 (6) | 0.8467 (0.8468) | 392 (386) | -7.04 (-6.99) | 5.02 (5.08) | -94.13 (-94.15) |
| tt | 13 | 7 (7) | 0.8877 (0.8873) | 399 (401) | -7.51 (-7.44) | 5.59 (5.66) | -93.02 (-92.88) |
| tt | 14 | 9 (9) | 0.8164 (0.8161) | 462 (465) | -6.55 (-6.49) | 4.66 (4.72) | -93.34 (-93.16) |
| tt | 15 | 10 (10) | 0.8209 (0.8205) | 494 (493) | -6.62 (-6.56) | 4.71 (4.78) | -92.66 (-92.55) |
| tt | 16 | 11 (11) | 0.8126 (0.8124) | 522 (526) | -6.49 (-6.43) | 4.61 (4.68) | -92.38 (-92.16) |
| ss | 12 | 10 (10) | 0.8504 (0.8504) | 361 (371) | -4.22 (-3.07) | 4.12 (4.14) | -96.55 (-96.29) |
| ss | 13 | 11 (11) | 0.8562 (0.8559) | 387 (397) | -4.25 (-3.10) | 4.19 (4.20) | -95.81 (-95.56) |
| ss | 14 | 12 (12) | 0.8421 (0.8419) | 433 (432) | -4.14 (-2.99) | 4.04 (4.05) | -95.15 (-95.14) |
| ss | 15 | 13 (13) | 0.8085 (0.8084) | 469 (474) | -3.81 (-2.63) | 3.71 (3.74) | -95.19 (-95.03) |
| ss | 16 | 13 (13) | 0.9174 (0.9165) | 453 (451) | -4.54 (-3.40) | 4.90 (4.90) | -93.08 (-93.11) |
| ff | 12 | 0 (0) | 0.8254 (0.8252) | 411 (411) | -6.66 (-7.80) | 6.30 (6.30) | -91.73 (-91.74) |
| ff | 13 | 2 (2) | 0.8271 (0.8266) | 445 (443) | -6.69 (-7.83) | 6.33 (6.33) | -91.01 (-91.05) |
| ff | 14 | 3 (3) | 0.8759 (0.8755) | 446 (450) | -7.42 (-8.63) | 7.40 (7.28) | -89.63 (-89.69) |
| ff | 15 | 5 (5) | 0.8445 (0.8444) | 503 (497) | -6.97 (-8.15) | 6.68 (6.63) | -89.47 (-89.65) |
| ff | 16 | 6 (6) | 0.8708 (0.8705) | 510 (514) | -7.35 (-8.56) | 7.28 (7.17) | -88.61 (-88.67) |

Every N keeps its band, the lock vctrl moves by 0.9 mV at most, and the spur by 0.26 dB at most (ss, N = 12, mostly the gain's line). The worst spur, -88.6 dBc at ff and N = 16, is 53 dB inside the limit.

Static phase error with mismatch at tt, phase_error_signed_ps of each sample (ps, limit 60 in magnitude):

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | worst |
|---|---|---|---|---|---|---|---|---|---|
| tanh edge | 1.11 | -18.10 | -16.62 | -34.11 | 14.76 | 11.84 | -14.30 | -15.16 | 34.11 |
| linear edge | 1.31 | -18.44 | -16.93 | -33.72 | 15.07 | 12.14 | -14.21 | -14.86 | 33.72 |

Level by level the samples' zero-charge offsets moved by 0.54 ps at most. At ff the samples gave 1.92, -17.03, -16.25, -29.48, 8.23, 8.89, -12.94 and -13.27 ps, worst 29.48 ps.

CPU seconds, each run on one thread, on a machine shared with other simulations (the same run took up to 1.4 times as long when the machine was busier):

| Run | tt | ss | ff |
|---|---|---|---|
| nominal, this bench | 121.8 to 167.8 | 125.7 | 157.9 to 208.5 |
| of which phase error, ring runs, ripple runs | 33.5, 79.7, 54.6 | 31.3, 52.9, 41.5 | 29.0, 84.2, 44.7 |
| nominal, former bench | 456.5 to 516.4 | 398.5 | 607.5 to 619.9 |
| mismatch sample, this bench | 22.6 to 29.1 | | 26.3 to 45.2 |
| mismatch sample, former bench | 43.2 to 60.6 | | |

Run side by side with the former bench on the same machine, this bench took 167.8 s against 516.4 s at tt and 197.5 s against 607.5 s at ff, about a third.

doc/notes/cp-bench-time.md gives where the time went and why.

## Extracted detector and pump

With a configuration that gave the drawn detector and pump their layout keys (`signoff sim CONFIG pump --corner c --samples 0`, both extracted, capacitance only), the nominal phase_error_ps was 45.0 ps at tt, with the zero-charge offset falling from -13.1 ps at 0.55 V to -45.0 ps at 1.15 V, and 101.0 ps at ff (-57.3 to -101.0 ps), where two mismatch samples gave 106.1 and 90.9 ps. The spur at tt was -92.7 to -91.3 dBc. These runs were made with the former bench on the pump before its matching, while both layouts were still being drawn, and the ff figure misses the row. The cause is not found yet. The offset is negative at every level, so the extracted pair delivers less down charge than up charge for equal outputs, or the extracted detector's dn output is late. An offset beyond 60 ps now takes the bench's second run, over the whole coarse pass.

## Not run

Judged runs on the extracted detector and pump, the crossings of the specification's ranges, the spur with mismatch, and the mismatch samples of the committed pump for this note's tables.
