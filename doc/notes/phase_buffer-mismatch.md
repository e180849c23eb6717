# Phase buffer delay mismatch

The phase buffer is four inverters from the ring node to the lane (first, second, third, out) and a small tap inverter on the third node. The ring's swing reaches only about 1.3 V, so the first stage works with little gate drive on both edges: on a rising input its nfet has about 0.5 V of overdrive, and on a falling input its pfet starts from about 0.5 V of gate drive at the top of the swing. Each first-stage device pulls its node mostly after the input edge has ended, so its threshold error turns directly into delay. The rising output edge follows the first nfet, the falling one the first pfet.

## Sizes

| stage | pfet W (um) | nfet W (um) |
|---|---|---|
| first | 7 | 7.5 |
| second | 9 | 5.2 |
| third | 10 | 5.5 |
| out | 24 | 7.5 |
| tap (from third) | 1.3 | 0.65 |

Every device has L = 0.15 um. The first stage was 2.6/3.0 um and the second 4.5/2.6 um before, and the out pfet 22 um.

## Delay sigma by device

The kit's threshold sigma is 3.356 mV um / sqrt(W L) for nfet_01v8, times its geometry terms (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999) with W and L in um, and 5.856 mV um / sqrt(W L) for pfet_01v8 with no geometry term. The nfet's terms come to 1.42 or more at L = 0.15 um, so a 3 um nfet has 8.3 mV and a 7.5 um one 4.7 mV. Each device's share of the delay sigma is that threshold sigma times the slope of the output edge's time against the device's threshold. `CORNER=tt python3 bench/phase_buffer.py --sensitivity` finds the slope from two copies of the buffer with 10 mV in series with the device's gate, one each way, beside a nominal copy in one run, and adds the shares as a root sum of squares. The tap's devices drive only the tap and are left out.

Shares of the delay sigma, rising / falling output edge, in ps (schematic, `CORNER=c python3 bench/phase_buffer.py --sensitivity` at each corner):

| device | threshold sigma (mV) | tt | ss | ff | threshold sigma before (mV) | tt before |
|---|---|---|---|---|---|---|
| first pfet | 5.71 | 0.09 / 0.49 | 0.09 / 0.55 | 0.10 / 0.42 | 9.38 | 0.05 / 0.78 |
| first nfet | 4.70 | 0.61 / 0.08 | 0.63 / 0.07 | 0.52 / 0.11 | 8.35 | 0.88 / 0.07 |
| second pfet | 5.04 | 0.22 / 0.03 | 0.27 / 0.04 | 0.17 / 0.03 | 7.13 | 0.44 / 0.06 |
| second nfet | 5.84 | 0.01 / 0.24 | 0.01 / 0.32 | 0.01 / 0.19 | 9.23 | 0.01 / 0.51 |
| third pfet | 4.78 | 0.02 / 0.28 | 0.03 / 0.36 | 0.02 / 0.21 | 4.78 | 0.04 / 0.28 |
| third nfet | 5.65 | 0.24 / 0.00 | 0.33 / 0.01 | 0.16 / 0.00 | 5.65 | 0.29 / 0.01 |
| out pfet | 3.09 | 0.19 / 0.03 | 0.23 / 0.04 | 0.14 / 0.03 | 3.22 | 0.21 / 0.03 |
| out nfet | 4.70 | 0.01 / 0.33 | 0.01 / 0.46 | 0.00 / 0.22 | 4.70 | 0.01 / 0.33 |
| root sum of squares | | 0.72 / 0.71 | 0.80 / 0.87 | 0.59 / 0.56 | | 1.05 / 1.03 |

The figures before are from the same command on the cells of commit cbd1af9, exported to a folder of its own and built with `make netlist`. Before, the first stage carried about 0.8 ps of each edge's sigma and the second stage about 0.5 ps. The first stage now has 2.6 times its former gate area, with the pfet and nfet widths set so that the two edges carry about equal shares. Its input capacitance loads every ring node, so the second stage, which loads only the first, was doubled rather than widening the first stage further. Sizings were compared with `--sensitivity` on edited copies of the schematic before the phases bench was run on this one.

The estimate reads lower than the 60 samples of `--mismatch` on the rising edge (0.72 against 0.83 ps at tt, and 1.05 against 1.24 ps before) and close to them on the falling edge (0.71 against 0.67 ps). The samples' own sigma has a spread of about 9 %.

## Results

Schematic, `CORNER=tt python3 bench/phase_buffer.py` and `CORNER=tt python3 bench/phase_buffer.py --mismatch` (60 samples: seeds 1, 2 and 3, 20 copies each), with ss and ff in place of tt.

| corner | delay rise (ps) | delay fall (ps) | duty (%) | edge rise (ps) | edge fall (ps) | power (mW) | input (fF) | sigma rise (ps) | sigma fall (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 177 | 177 | 50.3 | 60 | 62 | 0.79 | 20.3 | 0.83 | 0.67 |
| ss | 205 | 220 | 51.4 | 70 | 78 | 0.72 | 20.1 | 0.96 | 0.84 |
| ff | 144 | 132 | 49.5 | 51 | 46 | 0.87 | 20.5 | 0.66 | 0.49 |
| tt before | 193 | 196 | 50.4 | 65 | 61 | 0.72 | 7.9 | 1.24 | 0.94 |
| ss before | 227 | 243 | 51.4 | 75 | 78 | 0.66 | 7.8 | 1.44 | 1.19 |
| ff before | 161 | 154 | 49.6 | 56 | 45 | 0.78 | 8.0 | 1.05 | 0.74 |

Eight buffers with their lane loads draw 6.3 mW at tt, against 5.7 mW before. A run of `--mismatch` takes 30 to 35 s of CPU, and one of `--sensitivity` 14 to 16 s.

### Phase spacing with mismatch

Schematic, `signoff sim signoff/pll.toml phases --corner c --samples 8 -j 1` at tt, ss and ff. The row phase_spacing_mismatch allows 6 ps in every sample.

| corner | nominal (ps) | samples 1 to 8 (ps) | worst (ps) | worst before (ps) | band, nominal | CPU a run (s) |
|---|---|---|---|---|---|---|
| tt | 0.156 | 3.99, 2.13, 3.67, 3.85, 3.70, 3.64, 4.46, 2.64 | 4.46 | 6.86 | 12 | 37 to 47 |
| ss | 0.197 | 4.01, 2.33, 3.89, 3.58, 3.72, 3.88, 4.68, 2.92 | 4.68 | 7.39 | 14 | 29 to 45 |
| ff | 0.172 | 3.51, 2.03, 3.36, 3.49, 3.71, 3.60, 3.73, 2.63 | 3.73 | 6.11 | 7 | 41 to 67 |

The figures before are from the clean-clone run of commit f72cc75 (3.25 to 6.86, 3.45 to 7.39 and 3.29 to 6.11 ps). A run is the band survey, the control-voltage search and the judged run of one sample.

These runs loaded taps 1 to 7 with one inverter's gate (1.95 um). With the tap dummies equal to the prescaler's clock input (spice/tap_dummy.spice, 10.11 um of gate) the nominal error reads 0.106, 0.167 and 0.120 ps at tt, ss and ff, with band 8 at ff (`signoff sim signoff/pll.toml phases --corner c --samples 0`, schematic). The samples were not run again with them.

## Edges

The lane's edges (20 to 80 %) must lie within 50 to 80 ps. The out stage sets them, and the rising edge spreads by about 1.5 between ss at -40 C and ff, the falling one by about 1.7. With the 22 um out pfet the rising edge read 84.2 ps at ss, 1.71 V, -40 C. The out pfet is now 24 um, which gives 77.8 ps there and 51.4 ps at ff.

The falling edge at ff reads 45.6 ps, under the 50 ps floor, as before (45.2 ps). The out nfet's falling edge spreads by 1.71 to 1.73 between ss and ff at every width tried, more than the 1.6 that the window allows, so no width of it meets both ends. Two sizings were tried in design runs (`CORNER=c python3 bench/phase_buffer.py` and `--mismatch` with the schematic edited from the present first and second stages and the 22 um out pfet):

| attempt | fall ss (ps) | fall ff (ps) | result |
|---|---|---|---|
| out nfet 6 um | 94.4 | 54.7 | ss over 80 ps |
| third pfet at L 0.3 um, out nfet 12 um, so that the third node's slower rise shapes the fall | 65.0 | 40.7 | spread 1.60 but ff further under 50 ps, and the falling-edge sigma at ss 1.18 ps against 0.83 ps |

The out nfet therefore stays at 7.5 um, which keeps ss under 80 ps.

### Crossings

Schematic, `CORNER=ss VDD=1.71 TEMP=-40 RES=high CAP=high python3 bench/phase_buffer.py`, and likewise for the other crossings of doc/notes/crossings.md.

| crossing | delay rise, fall (ps) | duty (%) | edge rise (ps) | edge fall (ps) | power (mW) | input (fF) |
|---|---|---|---|---|---|---|
| ss, -40 C | 214, 230 | 51.4 | 77.8 | 66.1 | 0.69 | 18.9 |
| ff, 1.71 V, 105 C | 168, 174 | 50.7 | 59.1 | 67.6 | 0.76 | 20.6 |
| ss, passives low | 205, 220 | 51.4 | 69.6 | 78.1 | 0.72 | 20.1 |
| ff, passives high | 144, 132 | 49.5 | 51.4 | 45.6 | 0.87 | 20.5 |

The buffer holds no passive, so the last two equal the ss and ff corners. The falling edge at ff is the one figure outside 50 to 80 ps.

## Ring

Every ring node carries one buffer's input, 20.3 fF at tt against 7.9 fF before, so the ring runs 3.4 to 4.4 % slower in band 0 and 8.6 to 9.4 % slower in band 15 at vmid. The band capacitors were left as they are, because the tuning rows, the band plan's step of at most 12 % at vmid and its reach (the fastest band at ss above 800 MHz at vmid, the slowest at ff below 600 MHz) still hold. The added load lowers the step between bands. K_rel does not depend on the node capacitance to first order and moved by at most 0.015 /V.

Schematic, `signoff sim signoff/pll.toml tuning --corner c`, and the same on commit cbd1af9 for the figures before:

| figure | tt | ss | ff | tt before | ss before | ff before |
|---|---|---|---|---|---|---|
| low_mhz (band 0 at 0.55 V) | 347.5 | 265.8 | 459.0 | 361.6 | 275.3 | 480.6 |
| high_mhz (band 15 at 1.15 V) | 1221.2 | 1001.8 | 1495.7 | 1339.4 | 1093.8 | 1651.4 |
| overlap_pct, smallest | 29.6 | 27.1 | 31.7 | 28.4 | 25.9 | 30.4 |
| step_max_pct at vmid | 9.05 | 10.31 | 7.81 | 9.90 | 11.19 | 8.50 |
| slowest_vmid_mhz (band 0) | 438.0 | 332.3 | 583.0 | 455.7 | 344.1 | 610.0 |
| fastest_vmid_mhz (band 15) | 1039.5 | 858.8 | 1269.9 | 1143.1 | 940.0 | 1402.3 |
| krel_min_per_v | 0.617 | 0.596 | 0.634 | 0.607 | 0.586 | 0.619 |
| krel_max_per_v | 0.647 | 0.626 | 0.665 | 0.646 | 0.625 | 0.663 |
| power_mw | 3.22 | 2.58 | 4.05 | 3.22 | 2.59 | 4.06 |
| CPU (s) | 164 | 149 | 228 | 165 | 142 | 173 |

The phases bench now finds 800 MHz in band 12 at 0.812 V at tt (band 11 at 0.812 V before), band 14 at 0.888 V at ss (band 13 at 0.914 V) and band 7 at 0.887 V at ff (band 6 at 0.870 V), from `signoff sim signoff/pll.toml phases --corner c --samples 0` on both trees.

The divider and the ring's start-up still meet their rows (schematic, `signoff sim signoff/pll.toml divider --corner c` and `ring_start`):

| figure | tt | ss | ff |
|---|---|---|---|
| divider: fastest ring (MHz) | 1227.2 | 1007.1 | 1502.3 |
| divider: errors at 1.1 times that, N = 12 to 16 | 0 | 0 | 0 |
| divider: CPU (s) | 122 | 124 | 154 |
| ring_start: start_ns_worst | 1.33 | 1.76 | 1.01 |
| ring_start: CPU (s) | 80 | 78 | 79 |

The start-up was 1.29, 1.71 and 0.97 ns before (the clean-clone run of commit f72cc75).

## Design attempts

| attempt | first stage (um) | worst of eight samples, tt / ss / ff (ps) | ring at vmid | result |
|---|---|---|---|---|
| first sizing | 1.3 / 0.65 | | | delay sigma 5.9 ps at tt in 60 samples |
| former design | 2.6 / 3.0, second 4.5 / 2.6 | 6.86 / 7.39 / 6.11 | | row missed at every corner |
| design run | 5.2 / 12, second 4.5 / 2.6 | worst 5.12 at ss | 6 to 13 % slower | met, with about 24 fF of input (doc/notes/crossings.md) |
| present | 7 / 7.5, second 9 / 5.2 | 4.46 / 4.68 / 3.73 | 3.4 to 9.4 % slower | met at every corner |

## Not run

The loop, model, jitter, pump and band-drift benches were not run with these sizes, and neither were the phases, tuning and divider benches at the crossings. No extracted netlist exists for the buffer.
