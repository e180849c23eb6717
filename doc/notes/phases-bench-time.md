# Phases bench CPU time

The phases bench (bench/phases.py) finds the band from one survey run at vmid (codes 0 and 15, 25 ps step), and the control voltage for 800 MHz from the judged circuit itself. Every run after the survey is a judged run in one ngspice session: the ring, its eight buffers with their lane loads and the prescaler, started from the survey's operating point (the band plates, then floating, started from initial conditions, which are gone now that the plates are held), at 200 points a cycle. Each run pauses after 2389 time points (14.9 ns), which hold the first six periods of ph0 from 6 ns. If those six periods lie within 0.01 % of 800 MHz, the run goes on to the end and its twenty cycles are judged. Otherwise the run is dropped and the next control voltage comes from Newton's step on K_rel, then from the secant of the last two runs. K_rel is read at the control voltage from the control path's 10 mV steps for the corner's process (doc/notes/ring-control-path.md). The first run is aimed from the survey's straight line raised by 0.5 %, because in CI's runs that line read 0.2 to 1.1 % below the judged runs' frequency at vmid.

The pause is a count of time points (`stop after`), not a time, because a stop at a time puts a breakpoint there and moves every later step of a kept run.

## Former search

The former bench ran two control runs 30 mV either side of the survey's estimate, 13.9 ns each (six periods counted from 3.5 ns, long enough for a ring at 720 MHz), in a process of their own, and then the judged run in a third process. Before the judged run's 5273 time points at 6.25 ps it spent 4480 on the search, and each of the three processes read the models, about 3.6 s apiece. The control runs counted during the start-up, so the judged run landed 0.004 % (tt), -0.02 % (ss) and +0.027 % (ff) from 800 MHz.

The bench now drops one head in every run below, so it simulates 7662 time points at 6.25 ps against 9753 and reads the models twice. The kept runs landed from -0.002 to +0.008 % of 800 MHz.

## Accuracy

In CI's 27 runs of the former bench, the six-period head read up to 0.011 % below the twenty cycles, because the period still settles after 7 ns. A kept run therefore lies within about 0.02 % of 800 MHz. A frequency 0.1 % high shortens every gap by 0.16 ps. The largest change below, 0.053 ps at ss sample 1, came with a frequency 0.028 % higher than the former bench's, and where the frequency moved by more than 0.01 % no figure moved by more than 0.19 ps per 0.1 %.

At one control voltage, a judged run paused and resumed in a session gave the former batch run's figures within 0.002 ps: 0.0912 and 0.1558 ps against 0.0912 and 0.1539 ps at tt nominal, and the same to 0.0001 ps for ss sample 2.

## Results

Schematic, `signoff sim signoff/pll.toml phases --corner c --samples 2 -j 1` at tt and ss and `--samples 0` at ff. The former bench (commit 40a59f9, exported to a folder of its own and built with `make netlist`) ran side by side with this one, one pair at a time. CPU is search plus judged run, with the survey and the dropped heads in the search.

| run | CPU before (s) | CPU after (s) | frequency before (MHz) | frequency after (MHz) | rise / fall before (ps) | rise / fall after (ps) |
|---|---|---|---|---|---|---|
| tt | 24.4 + 22.2 = 47.0 | 19.0 + 20.0 = 39.6 | 800.031 | 800.061 | 0.091 / 0.154 | 0.085 / 0.161 |
| tt sample 1 | 25.7 + 25.6 = 51.7 | 15.8 + 20.4 = 36.8 | 800.045 | 800.059 | 3.122 / 4.722 | 3.117 / 4.720 |
| tt sample 2 | 27.1 + 25.0 = 52.4 | 16.5 + 24.2 = 41.2 | 800.076 | 800.058 | 3.245 / 1.914 | 3.249 / 1.911 |
| ss | 20.2 + 16.4 = 37.1 | 13.7 + 19.4 = 33.6 | 799.832 | 800.038 | 0.136 / 0.254 | 0.128 / 0.213 |
| ss sample 1 | 26.6 + 28.9 = 55.9 | 16.4 + 22.7 = 39.6 | 799.836 | 800.063 | 3.184 / 4.835 | 3.179 / 4.782 |
| ss sample 2 | 26.7 + 21.6 = 48.8 | 17.1 + 21.8 = 39.4 | 799.812 | 800.046 | 3.484 / 2.049 | 3.448 / 2.087 |
| ff | 23.9 + 19.2 = 43.5 | 14.2 + 18.7 = 33.4 | 800.212 | 799.985 | 0.073 / 0.132 | 0.066 / 0.173 |

The band was the same in every run. The figures before equal those of CI's run of the same commit (build/signoff/pll/spec/phases in a clean clone). The bench took 0.71 to 0.91 of the former bench's CPU in each pair, 0.79 on average. The machine was shared with other simulations, and the former bench's tt nominal run took 45.2 to 66.1 s over four repeats, so the time points are the steadier measure.

## Not taken

A shorter settle before the twenty cycles changes the figure. On the former bench's CI waveforms, judging from 5 ns instead of 6 ns moved ss sample 7 from 7.364 to 7.496 ps and ff nominal from 0.073 to 0.089 ps. Shorter control counts read high in the start-up: four periods from 3.5 ns read up to 0.068 % above the twenty cycles at ss.
