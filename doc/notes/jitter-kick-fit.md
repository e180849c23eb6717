# Impulse sensitivity from charge kicks

The first kick run put 32 kicks of 2 fC, all positive, into ph2 at 4 1/32 periods apart and read each kick's phase step from the edges alone, against a line fitted through the edges before the first kick. The steps did not agree between the eight edge series (four differential pairs, both directions): the same kick read from -0.6 to +1.0 ps, and the fitted residual was 0.1 to 0.3 ps against steps near 0.5 ps.

The cause is that a row of steps of one sign adds up to a ramp, which a fit cannot tell apart from a change of period. The impulse sensitivity function of this ring has a mean of about -0.18 ps/fC, so its steps do add up. The ring also drifts in frequency for the first 10 to 15 ns after en rises (the supply node settles from its operating point), which a single period cannot follow.

The kicks (24 of 4 fC) now alternate in sign and land at their own phases, 3 periods plus 1/24 of a period apart, so the steps no longer sum to a ramp. The fit (bench/jitter.py, kick_steps) takes every series at once with its own offset, one period, Legendre terms up to degree 6 for the start-up drift, and one step a kick. Edges within 1.5 periods after a kick are left out, because the edge after a kick still carries part of a supply-node recovery (the phase overshoots by about a quarter of the step and settles within one period). The kicks are shared between two runs that start alike and run side by side. The first takes kicks 1 to 12, and the second takes kicks 13 to 24 at their phases but 36 periods earlier than one run would, so that its first kick comes half a period after the first run's, at 8.6 ns. Each run is fitted on its own. A design-time run at tt that put a positive and a negative 4 fC kick at each of 24 phases gave, with this fit, steps that agreed within 0.02 ps/fC between the two kicks of a phase, against an rms of 0.28 ps/fC, with a residual of 0.02 ps.

`signoff sim signoff/pll.toml jitter --corner tt` prints the residual and the function's rms and mean on its estimate lines (0.030 ps, 0.299 and -0.171 ps/fC at tt, band 12).
