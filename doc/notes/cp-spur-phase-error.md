# Static phase error and reference spur

The tables below were measured with the pump's gate dummies (doc/notes/cp-switch-load.md), which are not part of the design yet; the README gives the clean-clone run's figures, also with them.

The pump bench (`python3 bench/pump.py`, signoff bench pump) runs the detector, the pump and the loop filter on transistors with the bias cell, as in pll_core and with its wire estimates. It prints the static phase error over the control window (phase_error_ps) and the reference spur for every N (spur_dbc, one value each for N = 12 to 16). Nothing is trimmed.

## Static phase error

The pump's output is held by a source at each level of the control window, 0.55 to 1.15 V in steps of 0.1 V. ref and fb come from 50 ohm with 100 ps edges, the pump is enabled and settled at the operating point, and the detector is released 12 ns before the first ref edge. After one warm-up cycle, fb is 60 ps early, 20 ps early and 20 ps late in turn, one cycle each, and the charge into the held output over each reference period, centred on the ref edge, is integrated. The offset is read at the detector's inputs, at mid-swing. The zero of the charge is interpolated between the two cycles either side of it, and a second run at that offset gives the secant step. A level whose charge keeps its sign over the three cycles is run again around the zero of its least-squares line, twice at most. phase_error_ps is the largest magnitude of the zero-charge offsets over the window, and phase_error_signed_ps the same offset with its sign (positive is fb late).

The deck runs under a tight truncation error (trtol 1, reltol 1e-4). Under it, the largest step hardly matters: at tt 25, 100 and 400 ps gave zero-charge offsets within 0.05 ps of each other, so the runs use 200 ps. The secant step moved the offsets by 0.5 to 0.8 ps from the first interpolation, because the charge rises about 0.14 fC/ps near zero and 0.10 fC/ps 60 ps away.

## Reference spur

For every N the bench finds the band that the band search keeps, as the loop bench does: ring runs at this corner with the real bias, the eight phase buffers and their lane loads and the prescaler on the tap, at vmid (0.85 V), by successive approximation and then the nearer of the last code and the next faster one (the same rule as the fit's lock point). Runs of that band at 0.70, 0.85 and 1.00 V give a quadratic tuning curve, and its crossing of N x 50 MHz gives the lock vctrl and the oscillator's gain there. A lock outside 0.70 to 1.00 V would get a fourth run at its first estimate.

The ripple run holds the detector, the pump and the filter at that lock vctrl (every filter node starts there), with the ring's control port (20 fF) and the core's wire estimates on vctrl, and fb at the zero-charge offset interpolated at that vctrl from the phase error runs. It runs 12 reference cycles (24 if needed) until the 50 MHz amplitude of vctrl over the last four cycles agrees within 5 % with that over the four before. The amplitude A1 is taken over those four whole periods, each centred on a ref edge, after the chord between the window's ends is taken off, so that a slow drift of the filter does not read as ripple. By narrowband FM, spur_dbc = 20 log10(Kvco A1 / (2 fref)).

## Results

`signoff sim signoff/pll.toml pump --corner c --samples 8 --schematic` (the samples also give the nominal run), schematic of every block. These runs used the revised detectors made for the detector's layout, which are not part of the design yet (signoff/pending, layout_pfd); the README gives the figures on the detector of cells/pfd.sch from the clean-clone run. The detector schematic was being redrawn while these ran: tt and ss ran on its reset path of one OAI21 (attempt 6 of pfd layout: reset overlap too long after extraction) with the first output chain, ff on the same reset path with the wider output chain that followed.

Zero-charge offset over the control window, nominal (ps, positive is fb late):

| vctrl (V) | tt | ss | ff |
|---|---|---|---|
| 0.55 | 3.78 | 5.54 | 4.71 |
| 0.65 | 0.81 | 1.08 | 3.34 |
| 0.75 | -3.33 | -4.02 | 1.69 |
| 0.85 | -7.73 | -8.08 | -0.17 |
| 0.95 | -10.91 | -11.49 | -2.07 |
| 1.05 | -13.42 | -14.34 | -3.28 |
| 1.15 | -15.51 | -17.00 | -3.74 |
| phase_error_ps (limit 60) | 15.51 | 17.00 | 4.71 |

Reference spur, nominal (limit -35 dBc):

| Corner | N | band | lock vctrl (V) | gain (MHz/V) | zero-charge offset (ps) | ripple A1 (uV) | spur_dbc |
|---|---|---|---|---|---|---|---|
| tt | 12 | 7 | 0.879 | 373 | -8.64 | 3.97 | -96.57 |
| tt | 13 | 9 | 0.832 | 424 | -6.92 | 3.33 | -96.99 |
| tt | 14 | 10 | 0.853 | 446 | -7.83 | 3.28 | -96.68 |
| tt | 15 | 11 | 0.861 | 472 | -8.09 | 3.54 | -95.54 |
| tt | 16 | 12 | 0.856 | 503 | -7.91 | 3.39 | -95.36 |
| ss | 12 | 11 | 0.867 | 364 | -8.67 | 2.10 | -102.35 |
| ss | 13 | 12 | 0.875 | 390 | -8.92 | 2.12 | -101.65 |
| ss | 14 | 13 | 0.862 | 421 | -8.49 | 2.07 | -101.21 |
| ss | 15 | 14 | 0.830 | 463 | -7.29 | 2.10 | -100.23 |
| ss | 16 | 15 | 0.780 | 514 | -5.23 | 1.87 | -100.35 |
| ff | 12 | 1 | 0.866 | 393 | -0.47 | 8.56 | -89.46 |
| ff | 13 | 3 | 0.871 | 421 | -0.57 | 8.60 | -88.82 |
| ff | 14 | 5 | 0.857 | 458 | -0.31 | 8.54 | -88.14 |
| ff | 15 | 7 | 0.825 | 506 | 0.29 | 8.25 | -87.59 |
| ff | 16 | 8 | 0.849 | 525 | -0.16 | 8.49 | -87.02 |

Static phase error with mismatch, phase_error_signed_ps of each sample (ps, limit 60 in magnitude):

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | worst |
|---|---|---|---|---|---|---|---|---|---|
| tt | -19.4 | -25.7 | -12.1 | -23.0 | 13.4 | -14.2 | -15.8 | -16.8 | 25.7 |
| ss | -25.1 | -30.3 | -11.3 | -26.1 | 19.2 | -17.2 | -18.6 | -19.4 | 30.3 |
| ff | -6.4 | -9.3 | 3.4 | -8.0 | 8.3 | -7.6 | 5.7 | -3.7 | 9.3 |

CPU, each run on one thread: a mismatch sample takes 44 to 77 s (the phase error alone), a nominal run 693 s at tt and 497 s at ss (823 s at ff), of which 45 to 69 s is the phase error and the rest 22 to 26 ring runs and five ripple runs.

The zero-charge offset falls as the output voltage rises, by 21 to 23 ps over the window at tt and ss and by 8 ps at ff, and it is largest at the top of the window at every corner. The 50 MHz ripple on vctrl is 2 to 9 uV, and the worst spur, -87.0 dBc at ff and N = 16, is 52 dB inside the limit. Its single-cycle value scattered by up to 30 % at reltol 1e-4 (ss, N = 13), so the ripple run uses reltol 1e-5 and a four-cycle window, over which the scatter is under 3 %.

With the detector's latest schematic (the wider output chain, as at ff), tt gave phase_error_ps 5.11 ps (zero-charge offset 2.55 ps at 0.55 V to -5.11 ps at 1.15 V) and spur_dbc -95.27 to -93.55 dBc, in 680 s of CPU, so the tt and ss tables above stand for the earlier output chain and are to be run again with the detector's final schematic.

## Extracted detector and pump

With a configuration that gave the drawn detector and pump their layout keys (`signoff sim CONFIG pump --corner c --samples 0`, both extracted, capacitance only), the nominal phase_error_ps was 45.0 ps at tt, with the zero-charge offset falling from -13.1 ps at 0.55 V to -45.0 ps at 1.15 V, and 101.0 ps at ff (-57.3 to -101.0 ps), where two mismatch samples gave 106.1 and 90.9 ps. The spur at tt was -92.7 to -91.3 dBc. These runs were made while both layouts were still being drawn, and the ff figure misses the row. The cause is not found yet. The offset is negative at every level, so the extracted pair delivers less down charge than up charge for equal outputs, or the extracted detector's dn output is late.

## Not run

Judged runs on the extracted detector and pump, the crossings of the specification's ranges, and the spur with mismatch. A mismatch sample (its models carry the mismatch switch) measures the static phase error only, because no row judges the spur with samples.
