# Random jitter estimate

The random jitter of the locked loop at 800 MHz, integrated from 10 kHz to 25 MHz, is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so each source's noise is taken from .noise at an operating point held still, turned into phase noise by a sensitivity measured on the transistors, and shaped by the loop model at the corner. bench/jitter.py makes the runs and model/noise_budget.py holds the equations. Densities are one-sided, and L(f) is half the phase density.

## Loop at the corner

The bench finds the band that the search keeps at vmid for 800 MHz (bands 0, 5, 10 and 15 at 0.85 V, then the bands between the two around 800 MHz, with model/fit.py's rule of the nearer of the two), runs the control-path step of bench/control_path.py at a first guess of vctrl (its stepped and held runs side by side, each ending 30 ns after the step), and moves vctrl by one secant step on the measured gain. The control-path step and the kicked ring start from the operating point of the band search's first run (ring start point note). The kicked ring then runs within 0.1 % of 800 MHz, and the bench fails when it is 2 % or more away. The loop gain is model/loop.py's sampled open-loop gain with the measured parts: the pump current (mean of up and down at vctrl, from fit.pump_static), Kvco from the control-path step, the filter values of the netlist at the corner with the ring's port and the core's wire estimates, the control path's pole, and the delay of the detector and divider. The detector's delay (ref to up) and the time both its outputs are on (the up width less the feedback's lateness) come from five cycles of model/fit.py's detector deck (detector reading note). Sources at the oscillator reach the output through |1 / (1 + G)|^2, the reference and the divider and detector through |G / (1 + G)|^2, in time units.

## Sources

| Source | Run | Phase noise before the loop |
|---|---|---|
| ring devices | 24 kicks of 4 fC, alternating in sign, into ph2 of the ring at 800 MHz, 3 1/24 periods apart, in two runs of 12; .noise at 16 instants of one cycle of the first run with the eight ring nodes and the supply node held at their transient voltages, the current of ph2's holding source as output | S_tau = 8 [mean(h^2 W) + mean(h sqrt(F))^2 / f] / (2 pi f)^2, h the time step per injected charge, W + F / f the node's short-circuit noise current at each instant |
| bias and V-to-I | .noise of the current into the held supply node with every ring node held at the supply node's voltage, so the stages are off: the fixed current with its gate filter and the V-to-I | S_phi = (df/dI)^2 S_I / f^2, df/dI = Kvco / (dI/dvctrl), the V-to-I's gain from a DC sweep of vctrl in the same run |
| pump | .noise of the pump's output current with up and dn both on, output held at vctrl, bias cell included, 1 kHz to 10 GHz | the density folded by the gating pulse (both outputs on for d of each reference period): sum over k of d^2 sinc^2(k d) S_i(f + k fref), through the filter's transimpedance, then Kvco^2 S_v / f^2 with the control pole |
| filter resistors | .noise of the loop_filter cell at vctrl with the pump side open (1 Tohm) and the port and wire capacitances | Kvco^2 S_v / f^2 with the control pole; 4kTR of the fitted R2 and R3 is printed beside it as a check |
| reference | none: a floor of -150 dBc/Hz at 50 MHz is assumed | (f0 / fref)^2 x the floor |
| divider and detector | none: each path is taken as 50 ps stages of 10 fF at 0.3 V overdrive, gamma 1, whose thermal jitter t sqrt(2 kT gamma / (C vdd Vov)) adds in power over the detector delay (twice) and the divider latency | white edge jitter at 50 MHz, 2 sigma^2 / fref as input time noise |

The eight ring nodes are alike, one path of eight inverters with equal loads, so the function of ph2 serves every node and their powers add. The white part of the cycle's noise folds down through the rms of h sqrt(W), and only the mean of h sqrt(F) turns flicker noise into close-in phase noise.

## Results

These design runs took the detector and the pump from extracted layouts (a revised detector that is not part of the design yet, signoff/pending, layout_pfd); the README gives the figures of the design, every block a schematic, from the clean-clone run. They were made by `signoff sim signoff/pll.toml jitter --corner c` (ss and ff with `--out build/signoff/pll.sim.jitter_c`, so that two corners can run at once). All figures are estimates, rms over 10 kHz to 25 MHz at 800 MHz, in ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps | 6.84 | 8.98 | 5.48 |
| ring_ps | 1.36 | 1.81 | 1.17 |
| bias_ps | 6.40 | 8.40 | 5.11 |
| pump_ps | 0.50 | 0.67 | 0.38 |
| filter_ps | 1.91 | 2.49 | 1.52 |
| reference_ps | 0.32 | 0.31 | 0.34 |
| divider_pfd_ps | 0.16 | 0.20 | 0.14 |
| cpu_s | 234 | 235 | 285 |
| band, vctrl (V) | 12, 0.859 | 15, 0.785 | 8, 0.850 |
| Kvco (MHz/V), df/dI (MHz/uA) | 485, 0.310 | 495, 0.376 | 511, 0.274 |
| loop bandwidth (MHz), margin (deg) | 1.85, 48.6 | 1.72, 47.6 | 2.11, 48.2 |
| ISF rms, mean (ps/fC) | 0.299, -0.171 | 0.375, -0.211 | 0.274, -0.159 |
| pump on-time (% of a cycle) | 1.19 | 1.61 | 0.85 |

The specification's 10 ps is met at every corner, and the 8 ps stretch at tt and ff but not at ss. The bias and V-to-I term is two to three times its 3 ps share of the plan's budget and sets the total. At 1 MHz, where the loop starts to pass oscillator noise, the current into the supply node carried 98 pA/rtHz from the V-to-I and 26 pA/rtHz from the fixed current (an earlier tt run in band 11, split by holding the bias output and the supply node on separate sources). The V-to-I's white floor is near 67 pA/rtHz, of which RVI and ROFF give 15 pA/rtHz, so about 42 nV/rtHz referred to vctrl comes from its amplifier and mirrors. A design-time run with RB at a quarter of its length (four times the amplifier's tail currents, an edited copy of the ring netlist) lowered the V-to-I's noise at 1.6 MHz only from 88 to 77 pA/rtHz, so the amplifier's pairs are not its only source. The ring devices, pump and filter resistors stay within their shares. The pump's share is small because its noise flows only during the reset pulse and most of it is slow against the pulse (pump noise gating note).

![phase noise by source at tt](../jitter_tt.png)

Phase noise by source at tt, an estimate, from `make jitter-plot` (the jitter bench at tt, then bench/jitter.py --plot).

## Ring mirror's gate filter (design review R7)

tests/faults/ring_filter_removed.patch ties the gate of M25 to the diode's net pr, so R4 and R5 no longer filter it. The noise of the reference loop and of the mirror's diode side then reaches the ring current above the filter's 29 kHz pole. With the filter in place the resistors' own thermal noise appears at the gate below the pole, where the loop removes it. The patch was applied to a copy of the working tree, followed by `make netlist` and `signoff sim signoff/pll.toml jitter --corner c` there (every block a schematic; estimate):

| Corner | rj_ps | bias_ps | band, vctrl (V) |
|---|---|---|---|
| tt | 20.06 | 19.92 | 12, 0.861 |
| ss | 24.01 | 23.81 | 15, 0.786 |

The fault was not run at ff.

## Limits of the estimate

- The ring's noise is taken as cyclostationary white and flicker noise at 16 held instants of a cycle. Holding the nodes fixes their voltages but not the devices' gate-drain charge history, and noise of the stages that flows into the supply node is not counted.
- The impulse sensitivity is measured at one node with 4 fC kicks, a few percent of the charge of a node's swing, and assumed equal at all eight.
- The loop shaping uses the continuous-time noise with the sampled open-loop gain; noise aliased by the detector's sampling is not included.
- The reference floor and the divider and detector's stage noise are assumptions, not simulations.
- The fit's lock point is the band at vmid and the secant vctrl; the band held at the other temperature and supply extremes was not run.

## Not run

Mismatch samples and the crossings were not run for this estimate. The ring, bias, buffers, divider and filter are schematics.
