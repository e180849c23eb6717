# Ring bench CPU time

Three command benches run only the oscillator or the divider: bench/ring_start.py, bench/divider.py and bench/tuning.py. In the clean-clone CI run of 40a59f9 they took 149 to 229 s of CPU each at each of tt, ss and ff, most of it in transients that ran well past what their figures read. The start-up and divider runs now last as long as their figures need, the tuning and start-up decks run on KLU, and every figure is within its numerical reproducibility of the former bench's at the three corners.

## Start-up

A start time is the time from en rising to the first rising edge of ph0 - ph4 after which every period is within 10 % of the final one and every cycle swings at least 80 % of the final swing. The measure needs 8 rising edges after en and 4 steady periods at the end of the record. In all 21 cases of the three corners the ring started at once, so the start is the first rising edge after en. At tt a record cut after its 8th edge gave the start of the whole 30 ns record to the last digit.

Each case now runs in one ngspice session and pauses every 100 accepted time points (`stop after`), and the record is read at every pause. The run ends once the record shows the start and 8 whole periods after it, and 30 ns after en is still the longest run. A pause by point count sets no breakpoint, so the points are those of one run to the end, bit for bit in the forced case (checked against the 30 ns record at tt). In the latched cases the nodes differ by at most 1e-8 V, which is round-off. ngspice reports the first pause as a run without convergence, which it is not.

The forced case starts from the operating point, which is the forced state itself, so en is now held low for 0.5 ns there instead of 5 ns. The start moved by less than 1e-15 ns at tt in bands 0 and 15. The latched cases keep their 5 ns hold.

The bias case holds the ring in its forced state through the 1.5 us bias wait. There every step stood at the 100 ps limit (15 017 of 16 461 points at tt), and after en the steps stay under 60 ps whatever the limit, because the truncation error sets them. The limit is now 1 ns. At tt that moved the start by 1.2 fs, while a 90 ps limit moved it by 2.0 ps, which is the figure's numerical reproducibility.

## Divider

The five counting runs (N = 12 to 16) counted 7 feedback periods after the first feedback edge and required 6. Every feedback period starts from the counters' load state (divider-design.md), so the first period shows the division and the next ones that it repeats. The runs now require 3 and last N x 4 + 12 input periods after the release, which leaves 12 periods for the latency (at most 5 periods and the fixed delay). reset_edges counts edges before the release and latency_ns reads the first edge, so neither needs more. latency_ns subtracts N times the mean input period measured over the record, which moves by up to 1.5 ps with the record's length, and that is its reproducibility.

The oscillator run that finds the fastest band at the top of the window lasted for 16 periods at 600 MHz. The band runs above 1 GHz at every corner (1094 MHz at ss), so the run now lasts for 16 periods at 1 GHz, and a count that does not fit runs again twice as long, as before. ring_fastest_mhz reads the same edges.

The power run is unchanged. Its integral leaves out the samples around the first and last feedback edges, where the counters switch, so power_mw depends on the number of periods (0.1051 mW over one at tt, 0.1059 mW over three).

## Tuning

The tuning bench keeps its schedule. Where a slot's count begins, 2 ns after its band switch, a period still differs from the slot's mean by up to 3e-4, and band 0 drifts by 4e-4 over its first slot. A shorter slot or first settle therefore moves the frequencies by as much. Counting 2.2 periods of each slot instead of its 2.8 to 3.4 moved them by up to 140 ppm at tt (on the bench's own records).

Shifting en and every band switch by 7.5 ps, half a time step, gives the figures' numerical reproducibility. At tt it moved no frequency by more than 14 ppm, and of the figures only fastest_vmid_mhz (1143.095 to 1143.111 MHz) and step_max_pct (9.900 to 9.901 %). At ff it moved the fast bands by up to 99 ppm (band 12 at 0.85 V), high_mhz from 1651.445 to 1651.381 MHz, step_max_pct from 8.512 to 8.505 % and fastest_vmid_mhz from 1402.326 to 1402.311 MHz, because two or three periods of a 1.1 to 1.7 GHz ring span few time steps. A shorter schedule would move the tt figures by ten times their reproducibility, so no slot was shortened.

## Solver

The tuning and start-up decks run on KLU, as the oscillator runs do. Every start time moved by less than 0.1 fs at the three corners. The tuning runs at tt and ss took the same time points as with the default solver and gave every figure unchanged, and on the slope run at tt every frequency within 0.1 ppb. At ff its round-off moved the window run's time points from 0.86 ns on, and the figures as the shift above does: high_mhz to 1651.401 MHz, overlap_pct from 30.383 to 30.390 %, step_max_pct to 8.504 % and fastest_vmid_mhz to 1402.302 MHz, with no frequency moved by more than 91 ppm. The tuning runs also keep only the ten vectors that they write (`save`), which leaves every point the same. Side by side on the slope deck the two took 9 to 20 % less CPU than the default solver with every vector kept.

## Runs

`signoff sim signoff/pll.toml BENCH --corner c`, schematic. Before is the CI run of 40a59f9 (build/signoff/pll/spec/BENCH/c/command.log of that run). The two rows after it are the shorter runs, and the shorter runs on KLU, on the shared machine. The same benches on that machine took 191 s (ring_start), 157 s (divider) and 198 s (tuning) at tt before the change, so CPU seconds differ by up to 1.25 times from one run to the next.

| Bench | CPU tt (s) | CPU ss (s) | CPU ff (s) | Time points at tt |
|---|---|---|---|---|
| ring_start, before | 153.2 | 149.4 | 176.4 | about 30 700 |
| ring_start, shorter runs | 70.8 | 71.9 | 75.9 | 9 400 |
| ring_start, shorter runs on KLU | 60.8 | 68.8 | 83.6 | 9 400 |
| divider, before | 158.2 | 155.7 | 180.9 | 48 400 |
| divider, shorter runs | 118.1 | 114.5 | 139.9 | 30 400 |
| tuning, before | 187.2 | 203.3 | 229.4 | about 29 200 |
| tuning on KLU | 156.8 | 186.5 | 207.7 | about 29 200 |

Every start-up figure is the same before and after at each corner, with either solver.

| Figure (ns) | tt | ss | ff |
|---|---|---|---|
| start_ns_band0_forced | 1.285 | 1.697 | 0.973 |
| start_ns_band0_latched | 1.286 | 1.707 | 0.971 |
| start_ns_band0_latched_inverse | 1.285 | 1.701 | 0.972 |
| start_ns_band15_forced | 0.687 | 0.870 | 0.554 |
| start_ns_band15_latched | 0.648 | 0.811 | 0.527 |
| start_ns_band15_latched_inverse | 0.640 | 0.804 | 0.520 |
| start_ns_bias_powerup_band8 | 0.942 | 1.215 | 0.732 |
| start_ns_worst | 1.286 | 1.707 | 0.973 |

The divider figures are the same before and after except latency_ns.

| Figure | tt | ss | ff |
|---|---|---|---|
| ring_fastest_mhz | 1343.19 | 1096.81 | 1657.87 |
| freq_mhz | 1477.51 | 1206.49 | 1823.65 |
| errors, and errors_n12 to errors_n16 | 0 | 0 | 0 |
| reset_edges | 0 | 0 | 0 |
| latency_ns, before | 1.066 | 2.663 | 1.951 |
| latency_ns, after | 1.065 | 2.663 | 1.952 |
| power_mw | 0.1059 | 0.0986 | 0.1137 |

The tuning figures at tt and ss are the same before and after. At ff they moved as given under Solver, and the others are the same.

The ring runs keep their largest steps (15 ps, and the oscillator's 25 ps), and the divider's runs their step of 1/50 of the input period.
