# Ring decks without an operating point at ff

`CORNER=ff python3 bench/closed_loop.py` stopped with "probe started at vctrl 0.451 V, not the preset 0.876 V". The operating point of the whole core had failed (dynamic gmin, true gmin and source stepping), and ngspice's transient operating point, which ignores the initial conditions, left the filter at 0.45 V. The same happened with the pump disabled and with no initial condition at all, so neither the pump's enable nor the band capacitors' start caused it. tt and ss converged.

Several nodes of the core had no DC path: the floating band capacitor nodes (now held, doc/notes/ring-band-plates.md), the loop filter while the pump is idle, and the dynamic nodes of the divider. With `.options rshunt=1e12` (1 Tohm from every node to vss) the operating point converges through true gmin stepping and holds vctrl at 0.876 V. Every ring deck of the loop bench (oscillator runs, probe and ten cycles) now carries it. It draws under 1 pA from the filter, against the idle pump's 0.6 to 13 pA.

After: the loop bench runs at ff (`signoff sim signoff/pll.toml loop --corner ff`: lock_sign 0 of 5 judged cycles, probe_error_pct -0.0010). Each such operating point takes about 20 s at ff.

Later the loop bench starts each ring deck's iteration from the operating point of a like run through .nodeset lines, which saves most of that gmin stepping (Closed-loop run time and the two runs, CPU).
