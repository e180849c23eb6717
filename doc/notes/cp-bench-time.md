# Pump bench CPU time

The pump bench took 456.5 s of CPU at tt, 398.5 s at ss and 619.9 s at ff for its nominal run (`signoff sim signoff/pll.toml pump --corner c --samples 0`, schematic, commit 66226d1), against `minutes = 25`. A full CI loads every core and machines of one kind differ by about a factor of 2, and on a slower machine the ff run was stopped at 25 minutes. A mismatch sample, the phase error alone, took 43.2 to 60.6 s at tt.

## Cause

The phase error took 55.8 to 66.6 s: two runs over the seven levels, one of four cycles (a warm-up and three offsets) and a secant run of two. The spur took the rest. The band search and the three tuning points of every N came to 19 to 24 oscillator runs at a corner, each its own ngspice process. Each paid about 2 s to read the models, a forced-state run of its own at each new control voltage, and a run that lasted for the slowest ring the bench allows (600 MHz) whatever the band, 8 periods for a trial and 16 for a tuning point. The five ripple runs lasted 12 reference cycles each at reltol 1e-5, about 21 s of CPU apiece.

bench/pump_charge.sp with its whole coarse pass over the seven levels took 1.39 times the Newton iterations of the former search (102978 against 74023 at tt), because it runs eight cycles a level where the search ran six.

## Fix

- The phase error comes from one run of bench/pump_charge.sp with `set central = 1`, the three central offsets of its coarse pass (-60, 0 and +60 ps) after a warm-up cycle, and the whole pass only for a level without a sign change there. The deck runs on KLU, which gave the same offsets and cut its CPU by about 8 % at tt. With `set central = 0` the deck runs and prints as before, as model/fit.py uses it.
- Every ring run goes to one ngspice session (sim.Session, oscillator.Held), which reads the models once and sets the band and the control voltage by `alter` before each run. One forced-state run at vmid gives the .nodeset that starts every run's operating point.
- The band search's trials count 4 periods (8 near a threshold), each run lasts for its count at the frequency expected from the codes already run, and the gain comes from the kept band's trial at vmid and one run 0.075 V towards its lock, so 14 or 15 runs at a corner.
- The ripple runs last 4 reference cycles and compare the last with the one before.

doc/notes/cp-spur-phase-error.md gives what each of these costs in accuracy.

## Result

The same command on commits bd009c5 and 962dcb1 took 121.8 to 167.8 s at tt, 125.7 s at ss and 157.9 to 208.5 s at ff, of which 29.0 to 38.2 s was the phase error, 52.9 to 113.3 s the ring runs and 41.5 to 54.6 s the ripple runs. A mismatch sample took 22.6 to 29.1 s at tt and 26.3 to 45.2 s at ff. The machine was shared with other simulations throughout, and the former bench took 456.5 to 516.4 s at tt and 607.5 to 619.9 s at ff on it, so figures from one run to the next differ by up to 1.4 times. Side by side on the same machine the bench took a third of the former bench's CPU: 167.8 against 516.4 s at tt, 197.5 against 607.5 s at ff (commit 962dcb1).

The bench runs its simulations one after another. Side by side in threads they would shorten its wall time, but signoff counts a bench as one core and already runs the corners and samples side by side, so threads would only load the machine further in CI.
