# Band held over temperature and supply

The band search runs once, at power-up, with vctrl held at vmid (0.85 V). The band then stays fixed while the temperature and the supply move, so the loop must take up the drift with vctrl inside the control window of 0.55 to 1.15 V. The hardest sequence is a search at one temperature and supply extreme followed by operation at another, for example a search at -40 C and 1.89 V and operation at 105 C and 1.71 V.

## Run

`make netlist`, then `python3 bench/band_drift.py`. It made 168 oscillator runs, four at a time with one ngspice thread each, in about 52 minutes. Every figure here comes from the schematic (build/cells/bias.spice, ring.spice and phase_buffer.spice) through `vco_frequency` in bench/oscillator.py: the real bias, the ring, the eight phase buffers and the lane loads, with the frequency taken from ten periods of ph0 after 15 ns.

The sweep covers tt with nominal passives, ss with res/cap high and ff with res/cap low, each at the four extremes of -40 C or 105 C and 1.71 V or 1.89 V, for 600 MHz (N = 12) and 800 MHz (N = 16). At each extreme the band is chosen as the sequencer does: a successive approximation at vmid that keeps a bit when the frequency is at most the target, then the nearer of the final code and the next faster code. With that band held, vctrl for the target is found at each of the other three extremes from a run at vmid, a first step with K_rel = 0.6 /V and two secant steps. A last secant from the two final runs gives the reported vctrl. It lies within 0.7 mV of the last run, whose frequency is within 0.04 % of the target. The margin is the distance to the nearer window edge, and as a share of frequency it uses the local slope of the last two runs. Runs and their decks are kept in build/run/drift, and the full 72-row table in build/run/drift/band_drift.out.

## Results

vctrl in volts for the target with the band held, at each extreme other than the one searched. The error at vmid is that of the chosen band at the searched extreme.

| Corner | MHz | Searched at | Band | Error at vmid (%) | -40 C 1.71 V | -40 C 1.89 V | 105 C 1.71 V | 105 C 1.89 V | Worst margin (V) | Worst margin (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 600 | -40 C 1.71 V | 6 | -0.5 | searched | 0.822 | 0.923 | 0.885 | 0.227 | 12.8 |
| tt | 600 | -40 C 1.89 V | 6 | +2.0 | 0.856 | searched | 0.923 | 0.885 | 0.227 | 12.8 |
| tt | 600 | 105 C 1.71 V | 7 | +1.1 | 0.782 | 0.746 | searched | 0.794 | 0.196 | 15.1 |
| tt | 600 | 105 C 1.89 V | 6 | -2.0 | 0.856 | 0.822 | 0.923 | searched | 0.227 | 12.8 |
| tt | 800 | -40 C 1.71 V | 11 | +2.5 | searched | 0.783 | 0.904 | 0.866 | 0.233 | 16.8 |
| tt | 800 | -40 C 1.89 V | 10 | -2.4 | 0.917 | searched | 1.030 | 0.992 | 0.120 | 6.1 |
| tt | 800 | 105 C 1.71 V | 11 | -3.1 | 0.816 | 0.783 | searched | 0.866 | 0.233 | 16.8 |
| tt | 800 | 105 C 1.89 V | 11 | -0.9 | 0.816 | 0.783 | 0.904 | searched | 0.233 | 16.8 |
| ss | 600 | -40 C 1.71 V | 10 | +3.6 | searched | 0.773 | 0.854 | 0.816 | 0.223 | 17.4 |
| ss | 600 | -40 C 1.89 V | 9 | -1.7 | 0.903 | searched | 0.976 | 0.939 | 0.174 | 9.6 |
| ss | 600 | 105 C 1.71 V | 10 | -0.2 | 0.805 | 0.773 | searched | 0.816 | 0.223 | 17.4 |
| ss | 600 | 105 C 1.89 V | 10 | +2.0 | 0.805 | 0.773 | 0.854 | searched | 0.223 | 17.4 |
| ss | 800 | -40 C 1.71 V | 13 | +1.2 | searched | 0.803 | 0.923 | 0.885 | 0.227 | 11.4 |
| ss | 800 | -40 C 1.89 V | 13 | +3.4 | 0.834 | searched | 0.923 | 0.885 | 0.227 | 11.4 |
| ss | 800 | 105 C 1.71 V | 13 | -4.1 | 0.834 | 0.803 | searched | 0.885 | 0.253 | 18.7 |
| ss | 800 | 105 C 1.89 V | 13 | -2.0 | 0.834 | 0.803 | 0.923 | searched | 0.227 | 11.4 |
| ff | 600 | -40 C 1.71 V | 0 | -0.8 | searched | 0.826 | 0.951 | 0.913 | 0.199 | 10.4 |
| ff | 600 | -40 C 1.89 V | 0 | +1.6 | 0.862 | searched | 0.951 | 0.913 | 0.199 | 10.4 |
| ff | 600 | 105 C 1.71 V | 1 | -1.8 | 0.808 | 0.771 | searched | 0.845 | 0.221 | 16.0 |
| ff | 600 | 105 C 1.89 V | 1 | +0.3 | 0.808 | 0.771 | 0.882 | searched | 0.221 | 16.0 |
| ff | 800 | -40 C 1.71 V | 7 | +1.2 | searched | 0.798 | 0.941 | 0.904 | 0.209 | 11.0 |
| ff | 800 | -40 C 1.89 V | 6 | -1.4 | 0.907 | searched | 1.036 | 0.998 | 0.114 | 5.4 |
| ff | 800 | 105 C 1.71 V | 8 | -0.0 | 0.760 | 0.725 | searched | 0.814 | 0.175 | 12.9 |
| ff | 800 | 105 C 1.89 V | 8 | +2.1 | 0.760 | 0.725 | 0.850 | searched | 0.175 | 12.9 |

| Figure | Value |
|---|---|
| drift_failures (vctrl outside 0.55 to 1.15 V) | 0 of 72 |
| drift_worst_margin_v | 0.114 V |
| drift_worst_margin_pct | 5.4 % |
| vctrl over every case | 0.725 to 1.036 V |
| smallest margin to the bottom edge | 0.175 V (12.9 %) |

## Worst case and reserve

Every case holds lock inside the window. The worst is ff at 800 MHz: the search at -40 C and 1.89 V picks band 6 (788.6 MHz at vmid, 1.4 % slow, against band 7 at 828.9 MHz), and at 105 C and 1.71 V that band needs 1.036 V. This leaves 0.114 V to the top edge, or 5.4 % of frequency at the local K_rel of 0.48 /V. tt at 800 MHz is close behind, with band 10 at 1.030 V (0.120 V, 6.1 %). Both follow the same pattern: the search runs where the ring is fastest, picks the slower of the two codes, and the part then moves to where the ring is slowest. The bottom edge is never nearer than 0.175 V (ff at 800 MHz, band 8 searched at 105 C and 1.71 V, held at -40 C and 1.89 V, 0.725 V).

With a band held, the move between the fastest extreme (-40 C, 1.89 V) and the slowest (105 C, 1.71 V) is 0.08 to 0.14 V of vctrl, largest for ff band 7 at 800 MHz (0.798 to 0.941 V). Temperature carries about two thirds of it. At vmid, tt band 8 runs at 686.3 MHz at -40 C and 1.89 V, 670.2 MHz at -40 C and 1.71 V and 641.8 MHz at 105 C and 1.71 V, so the supply moves the frequency by about 2.4 % and the temperature by about 4.4 %. The fixed current rises with the supply while ROFF lowers the control current, and the two partly cancel.

The window therefore keeps at least 0.114 V (5.4 % of frequency) at the top and 0.175 V (12.9 %) at the bottom after the worst sequence. The reserve that cal_fail judges against can be set from these figures: a locked vctrl up to about 0.15 V from where the search left it, upward when the search ran cold at the high supply.

## Not run

The search here compares frequencies, while the sequencer compares 64-cycle counts, which resolve 1.6 % of the target. A point within a count of the keep threshold or of a tie can take the other code, which moves every vctrl in its row by one band step. The worst row is not near such a point (63.1 and 66.3 counts for bands 6 and 7). ff band 8 at 105 C and 1.71 V sits exactly at 800.0 MHz at vmid, so the sequencer may keep band 7 there instead, which the ff row searched at -40 C and 1.71 V covers (band 7, at most 0.941 V).

Only the four corners of temperature and supply were run, not intermediate temperatures, and the loop was not closed: each vctrl is the control voltage that gives the target, not a settled loop. No passives against transistors, sf or fs corner, mismatch or extracted netlist was run. The pump's output headroom at 1.04 V and 1.71 V is not checked here.
