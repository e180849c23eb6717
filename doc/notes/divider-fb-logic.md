# Logic feedback clock

The counters give the logic a feedback clock of its own, fb_logic, so that the logic's clock root and its route never load the detector's fb. Both outputs branch from the feedback NOR (fb_nor). fb goes to the detector alone through the 1.26/0.84 um and 4.0/2.0 um inverters of the output buffer (divider-design.md). fb_logic goes through two inverters of its own, 0.42/0.42 um and 4.0/2.0 um (pfet/nfet), so it has fb's sense and is held low with it while rst is high. pll_core carries fb_logic as a port after ph7, and pll_ctrl's fb input is joined to it. Inside the core fb reaches only the detector and its 10 fF wire estimate.

By the estimate of design review R25, the logic's clock root and its route (about 30 fF or more) joined to fb would have slowed fb's edge back towards the NOR's 153 to 183 ps, and at -0.30 to -0.38 ps of offset for each ps of edge (cp-spur-phase-error.md) added 20 to 30 ps of static phase error. That case was not simulated.

## Sizes

The load of fb_logic is the input of the logic's clock root, taken as sky130_fd_sc_hd__clkbuf_4 (2.1 fF in the kit's typical Liberty), and 50 fF of estimated route, about 55 fF with the driver's drains. The sky130hd platform of the flow names no clock-tree buffer (no CTS_BUF_LIST in its config.mk), so the cell that loads every phase lane stands in for it.

The first inverter is the smallest device, because it is the only load that the branch adds to the detector's chain: 0.84 um of gate on fb_nor beside the 2.1 um of the chain's own first inverter. The second inverter is the size of fb's own driver. fb_logic then rises in 124 ps at tt and 145 ps at ss, far inside the clock root's 1.5 ns input limit. A 3.0/1.5 um inverter gave 160 to 184 ps and was not kept, and larger first inverters slowed fb more for at most 3 ps of fb_logic's edge.

Design runs of the counters alone at 200 MHz, clocked through an inverter from a source with 60 ps edges, with the detector's input and 10 fF on fb and the clock root and 50 fF on fb_logic (schematic, a script outside the tree, 10 ps steps), gave these 20 to 80 % rises (ps):

| fb_logic branch (first, second inverter) | fb, tt | fb_logic, tt | fb, ss | fb_logic, ss | fb, ff | fb_logic, ff |
|---|---|---|---|---|---|---|
| none (the counters before the branch) | 41.68 | | 50.17 | | 34.94 | |
| 0.42/0.42, 4.0/2.0 (kept) | 41.82 | 122.39 | 50.64 | 144.29 | 35.11 | 104.63 |
| 0.42/0.42, 4.0/2.0, fb_logic unloaded | 41.82 | 22.42 | 50.64 | 29.58 | 35.11 | 18.47 |
| 0.42/0.42, 3.0/1.5 | | | 50.66 | 184.42 | | |
| 0.84/0.42, 3.0/1.5 | 42.02 | 160.27 | | | | |
| 0.84/0.42, 4.0/2.0 | 42.02 | 122.54 | | | | |
| 1.26/0.84, 4.0/2.0 | 42.28 | 119.11 | | | | |

The branch slows fb by 0.14, 0.47 and 0.17 ps at tt, ss and ff, and the load on fb_logic does not move fb at all. The extra load on fb_nor lengthens the drive-to-fb delay by 6 to 11 ps (Results), which adds to the divider's latency and not to the phase error.

## Benches

The benches load fb_logic with the same load (sim.logic_load): the clock root's input on a supply of its own and 50 fF to ground. The pump bench loads it in its run of the counters and in its copy of the output stage, the loop bench on the core and in its zero-charge run and fitted divider, the divider bench and the fit's divider run on the counters. closed_loop.output_stage copies the fb_logic branch with the stage, so the copied fb sees the core's fb_nor. It follows fb_logic back through single-input gates to the stage and fails if the branch leaves from fb itself, if a gate on the way has more than one input, or if any other device hangs on a net of the stage. The pump bench prints fb_logic's rise (feedback_logic_rise_ps) and its mid-swing delay from fb (feedback_logic_delay_ps) beside fb's rise at the detector's input (feedback_fb_rise_ps), and the loop bench prints logic_rise_ps and logic_delay_ps from its probe of the core beside feedback_rise_ps, read on the core's fb net at the detector.

The real-number models give pll_analog an fb_logic output from the divider model, on fb's own edge, and model/sv/pll_system.svh joins pll_ctrl's fb to it.

## Results

`signoff sim signoff/pll.toml pump --corner c --samples 0 -j 1`, schematic, nominal. Before is the counters without the branch (commit 8c41fb0). Without the load is a design run with fb_logic left unloaded in the bench, in the counters' run and in the copy alike, and was not committed.

| Figure | tt | ss | ff |
|---|---|---|---|
| fb 20 to 80 % rise at the detector, before (ps) | 44.45 | 54.86 | 40.56 |
| the same with fb_logic loaded (ps) | 45.62 | 53.73 | 39.64 |
| the same without the load (ps) | 45.63 | 53.72 | 39.64 |
| fb_logic 20 to 80 % rise, loaded (ps) | 123.73 | 144.73 | 105.26 |
| fb_logic after fb at mid-swing, loaded (ps) | 91.65 | 123.78 | 73.10 |
| drive fall to fb rise, before and with the branch (ps) | 177.23, 186.87 | 225.60, 236.40 | 140.70, 147.14 |
| phase_error_ps, before | 11.067 | 11.612 | 9.246 |
| phase_error_ps, fb_logic loaded | 11.066 | 11.386 | 9.367 |
| phase_error_ps, without the load | 11.034 | 11.335 | 9.346 |
| largest change of a zero-charge offset over the window, loaded against unloaded (ps) | 0.059 | 0.351 | 0.049 |
| worst spur_dbc, before, loaded, unloaded | -90.72, -91.14, -91.27 | -93.25, -94.76, -94.66 | -89.54, -96.42, -96.41 |

With the load, fb's rise and the phase error stay within 0.01 ps and 0.06 ps of their values without it at every corner. Against the counters before the branch, the bench's fb rise moved by +1.17, -1.13 and -0.92 ps, where the design runs at 10 ps steps gave +0.14 to +0.47 ps. The bench's probe takes steps of up to 25 ps, and the difference is taken to be its resolution, which was not checked further. The worst zero-charge offset is at 1.05 V at every corner, with and without the load. At ff the locked ripple fell from 6.3 to 7.0 uV to 2.4 to 3.2 uV with the branch, loaded or not, while the interpolated lock offsets moved by 0.1 ps. That ripple is a few microvolts and steep near its own balance (cp-spur-phase-error.md), and the cause of this step was not looked into.

The divider bench (`signoff sim signoff/pll.toml divider --corner c -j 1`, schematic) with fb_logic loaded:

| Figure | tt | ss | ff |
|---|---|---|---|
| freq_mhz | 1350 | 1107.8 | 1652.6 |
| errors | 0 | 0 | 0 |
| reset_edges | 0 | 0 | 0 |
| latency_ns | 1.685 | 3.393 | 2.716 |
| power_mw | 0.1190 | 0.1107 | 0.1288 |

Against divider-design.md's figures before the branch, the latency is 10, 12 and 8 ps longer, and the power is 0.010 to 0.012 mW higher, about what fb_logic's 55 fF draws switched at 50 MHz (8.9 uW at tt).

`signoff sim signoff/pll.toml logic` gave failures = 0 and reset_unknowns = 0 with the models' pll_ctrl on fb_logic.

The loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`, schematic, fb_logic loaded on the core) read feedback_rise_ps = 44.42 on the core's fb, logic_rise_ps = 123.05 and logic_delay_ps = 91.71, and met its rows: lock_error_ps = 6.51, count_errors = 0, sign_errors = 0, power_mw = 10.55 and model_error_pct = 3.196 and 2.078. It was not run on the counters before the branch, so it gives no comparison.

Not run: mismatch samples of the pump bench, the loop bench at ss and ff, the model and jitter benches, the crossings of the specification's ranges, and any extracted netlist. No layout of the counters exists.
