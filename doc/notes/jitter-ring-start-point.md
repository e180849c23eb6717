# Ring run started off its normal oscillation at ff

At ff the jitter bench chose band 8 (799.4 MHz at 0.85 V in the band search's run) and then ran the control-path step of bench/control_path.py at 0.851 V. That run measured 697 MHz, steady from the first period to the last, so the secant step moved vctrl to 1.031 V and the kicked ring ran at 891.8 MHz instead of 800 (`signoff sim signoff/pll.toml jitter --corner ff`, schematic). The estimate was still printed, at the wrong frequency.

The same deck run outside signoff gave 800 MHz, and inside signoff's start-up settings (ngbehavior=hsa) it gave 697 MHz again. Its operating point needed gmin stepping ("Dynamic gmin stepping failed", then true gmin stepping), and the ring started from that point into an oscillation 13 % slower, which held for the whole 59 ns run. Starting the band from code 0 and switching it in at 2 ns did not change that. Started with a .nodeset from the operating point of the band search's first run (band 0, every band switch closed), the same deck ran at 800.0 MHz (1249 ps periods).

The bench now passes that operating point as a .nodeset to the band search's second run, the control-path step and the kicked ring (fit.nodeset, as the loop bench does), and it fails when the kicked ring runs more than 2 % away from 800 MHz.

The slow oscillation was not examined further. A ring run whose operating point needs gmin stepping may start the same way in other benches, for example the control-path step that model/fit.py makes without a starting point.
