# Ring oscillator

The ring is four pseudo-differential stages of inverters with a cross-coupled keeper pair on each stage's two outputs. Every stage hangs from one internal supply node, which is the ib_ring port itself. That node is fed by two currents: the fixed current that the bias block sources into ib_ring (1.0 mA at tt) and the control current of an amplifier-forced V-to-I (0.6 mA at vctrl = 0.85 V, tt). The frequency is set by that current and by the load on each node, which a 4-bit bank of switched MIM capacitors sets per band.

The eight nodes are the outputs ph0 to ph7, in 45 degree order. Each is the inverse of the node three places on, so ph_k = not ph_(k+3), and each keeper pair joins ph_k and ph_(k+4). The single-ended path through all eight inverters is ph0, ph5, ph2, ph7, ph4, ph1, ph6, ph3.

## Ports

| Port | Direction | Function |
|---|---|---|
| vctrl | in | control voltage, 0.55 to 1.15 V; gates only, no DC path |
| band0 to band3 | in | band code, 0/vdd logic; a set bit removes capacitance, so code 15 is the fastest band |
| ib_ring | inout | internal supply node of the stages; the bias block sources the fixed current into it |
| en | in | low holds the forced state, high releases the ring |
| ph0 to ph7 | out | ring nodes, ph_k rises k/8 of a period after ph0 |
| vdd, vss | supply | |

## Stages

Each of the eight stage inverters is a pfet_01v8 of 4 x 5.4 um at 0.15 um, an nfet_01v8_lvt of 2 x 5.4 um at 0.3 um and, below it, an nfet_01v8_lvt footer of 3 x 5.4 um at 0.15 um. The footer of the inverter that drives ph0 is switched by en. The other seven footers have their gates at vdd, so that all eight inverters are alike. The keepers are pfet_01v8 2 x 3.6 um at 0.15 um and nfet_01v8 3.6 um at 0.3 um, about a third of a stage. The pfets use the minimum length because at 0.3 um they are too slow on the starved supply (doc/notes/ring-stage-length.md). The nfets keep twice the minimum length, and the lvt device makes up the speed. The stage and keeper pfets have their bulk on the supply node. A 1 pF MIM capacitor (22 x 22 um) decouples the supply node.

The current drawn by the stages depends on the supply node voltage alone, not on the load, because a node charged faster is also charged more often. The supply node therefore sits where the stages draw the total current, 1.20 V at vctrl = 0.55 V and 1.40 V at 1.15 V (tt), and the frequency is that current divided by the charge that one cycle moves. That voltage rises with the current, so the frequency goes as the current to the power 0.6 to 0.65.

## Bands

Each node carries four cap_mim_m3_1 capacitors of 1, 2, 4 and 8 units (unit 2.41 x 2.41 um, about 11.6 fF) from the node (top plate) to an nfet_01v8 switch of 0.84 um per unit to vss. Four inverters in the cell turn band0 to band3 into the switch gates, so a set bit opens its switches. A set bit also closes a minimum nfet_01v8_lvt hold (MH, 0.42/0.15 um) from the capacitor's bottom plate to its own node, so the capacitor carries no charge and the plate never swings below vss (doc/notes/ring-band-plates.md). What stays on the node is the plate's own capacitance and that of the hold. The band steps are therefore largest at the fast end, 10.1 % at tt and 11.4 % at ss between codes 14 and 15 in the design-time bench before the holds. With the holds the tuning bench gives a largest step of 8.5 % at tt and 9.8 % at ss (doc/notes/ring-band-plates.md).

## Control current

An amplifier forces node x to vctrl. RVI (res_high_po, W 1 um, L 19.5 um, 6.7 kohm) runs from x to vss and ROFF (W 1 um, L 61 um, 20.2 kohm) from vdd to x. The pass device MVP (pfet_01v8, 4 x 7.5 um at 0.5 um) therefore carries (vctrl - 0.45 V) / 5.05 kohm at 1.8 V, and MVO, eight units of MVP, copies it into the supply node. ROFF places the zero of the control current at 0.45 V (0.25 x vdd). Without it the control current would have to carry nearly 70 % of the ring current to give K_rel = 0.6 /V (doc/notes/ring-krel-share.md). The offset is a fraction of vdd and tracks the resistor ratio, so it moves only with the supply. At 0.55 V the control current is still 143 uA at tt and 128 uA at ff, so the V-to-I stays linear over the whole window.

The window reaches 0.55 V at -40 C and 1.15 V at 1.71 V. An nfet pair does not work at the bottom (its threshold at -40 C leaves no tail headroom at 0.55 V) and a pfet pair does not work at the top (at 1.15 V its common source would need more than 1.71 V). The amplifier therefore has two sections in parallel: a pfet_01v8_lvt pair (8 um / 1 um) for the bottom of the window and an nfet_01v8_lvt pair (4 um / 1 um) for the top. Each pair works into two diodes and mirrors its two currents to the output g, so the pair's drains do not depend on g (doc/notes/ring-amplifier-headroom.md). Both pairs work in the middle of the window. vctrl drives only the gates of MAN2 and MAP2.

The amplifier's tails come from RB (res_high_po, W 0.35 um, L 100 um, about 100 kohm) into the nfet diode MB1, about 10 uA, and a pfet mirror copy of it. The gate capacitance of MVP and MVO on g is the dominant pole.

## Enable

While en is low the footer under ph0 is off, MU0 pulls ph0 to the supply node and MD4 pulls ph4 to vss. The inverters then set the rest, so the nodes hold P = 1, 0, 1, 0 (ph0, ph5, ph2, ph7) and each N node the complement. Only ph4 is held against a stage pfet, and that current is bounded by the supply node's own current. Every node carries one pfet and one nfet of the forcing size, the six unused ones as dummies with their gates off. When en rises, ph4 rises and ph0 falls at once, which is the first edge of the oscillation.

A latched state (P_k = N_k, alternating along the path) held with en high is stable: the keepers are a third of a stage and cannot break it. The ring leaves it only through the forced state, so en must be low before it is raised. The start-up bench holds it low for 5 ns from the latched state. With the keepers made two or three times wider the ring still started within 1.3 ns at ff, -40 C, in bands 0 and 15 (a design-time check with an edited netlist), so the keepers do not stall the stages.

## Results

All figures are from the schematic (build/cells/ring.spice) with junction areas, every node loaded by one phase_buffer (input pfet 2.6 um, nfet 3 um in the version run) whose output drives 150 fF and a sky130_fd_sc_hd__clkbuf_4 input and whose tap drives an inverter of its own size, and with the fixed current from the bias cell (build/cells/bias.spice, fast low, settled).

### Tuning

`CORNER=tt python3 bench/tuning.py`, and likewise ss and ff. Frequencies in MHz at vctrl 0.55, 0.85 and 1.15 V. K_rel is (df/dvctrl)/f at 0.85 V from 0.80 and 0.90 V, in bands 0, 5, 10 and 15.

| Figure | tt | ss | ff |
|---|---|---|---|
| low_mhz (band 0 at 0.55 V) | 365.2 | 277.7 | 485.9 |
| high_mhz (band 15 at 1.15 V) | 1372.4 | 1119.7 | 1694.1 |
| slowest_vmid_mhz (band 0) | 460.2 | 347.1 | 616.8 |
| fastest_vmid_mhz (band 15) | 1171.7 | 962.5 | 1438.6 |
| step_max_pct at 0.85 V | 10.1 | 11.4 | 8.7 |
| overlap_pct, smallest | 28.1 | 25.6 | 30.2 |
| krel_min_per_v | 0.607 | 0.586 | 0.621 |
| krel_max_per_v | 0.646 | 0.625 | 0.663 |
| power_mw, ring and its fixed current at 0.85 V | 3.22 | 2.59 | 4.06 |

At tt, 800 MHz lies between band 10 (774.9 MHz at 0.85 V, 800 MHz at about 0.90 V) and band 11 (831.7 MHz, 800 MHz at about 0.78 V). At ss band 15 reaches 800 MHz at about 0.58 V, and at ff band 0 reaches 600 MHz at about 0.81 V. power_mw counts the ring's vdd pin and the current entering ib_ring, not the bias block's own 0.24 mW.

The table is from the design-time bench, whose every tap drove an inverter of its own size. The tuning bench that signoff runs now loads each phase as the core does: tap 0 drives the prescaler, the other taps their dummies, and every node carries the core's wire estimates. Its figures are a little lower: low_mhz 361.6, 275.3 and 480.6, high_mhz 1339.4, 1093.8 and 1651.4, and the smallest overlap 28.4, 25.9 and 30.4 % at tt, ss and ff (`signoff sim signoff/pll.toml tuning --corner c`, in the clean-clone run of the README's Results). The fitted ring rows of the models come from the same deck.

With the phase buffer's first stage at 7/7.5 um (20 fF of input at tt against 7.9 fF) the ring runs 3.4 to 9.4 % slower at vmid, and the bench gives low_mhz 347.5, 265.8 and 459.0, high_mhz 1221.2, 1001.8 and 1495.7, and the smallest overlap 29.6, 27.1 and 31.7 % at tt, ss and ff, with the bands unchanged (doc/notes/phase_buffer-mismatch.md).

K_rel at 0.85 V by band at tt:

| Band | 0 | 5 | 10 | 15 |
|---|---|---|---|---|
| K_rel (/V) | 0.646 | 0.642 | 0.632 | 0.607 |

### Start-up

`CORNER=tt python3 bench/ring_start.py`, and likewise ss and ff. Time from en rising to the first edge after which every period is within 10 % of the final one and every cycle swings at least 80 % of the final swing. The forced case starts from the en-low state, the latched cases from P_k = N_k alternating (both polarities) held at the start with en low for 5 ns. The bias case raises the bias block's en and fast together, holds the ring's en low for a 1.5 us bias wait, then drops fast and raises en (band 8).

| Case (ns) | tt | ss | ff |
|---|---|---|---|
| band 0, forced | 1.27 | 1.68 | 0.97 |
| band 0, latched | 1.28 | 1.69 | 0.97 |
| band 15, forced | 0.68 | 0.86 | 0.55 |
| band 15, latched | 0.64 | 0.80 | 0.52 |
| bias power-up, band 8 | 0.93 | 1.20 | 0.73 |
| start_ns_worst | 1.28 | 1.69 | 0.97 |

### V-to-I

`python3 bench/vtoi.py` runs four corners with its own model lines. The static figures hold the supply node at 1.35 V. The running figures step vctrl from 0.55 to 1.15 V in band 10 with the ring running.

| Figure | tt | ss 1.71 V 105 C | ff 1.89 V -40 C | ss 1.71 V -40 C |
|---|---|---|---|---|
| x_error_mv_max (x against vctrl) | 4.6 | 4.2 | 4.8 | 5.9 |
| control current at 0.55 / 0.85 / 1.15 V (uA) | 143 / 598 / 1078 | 151 / 536 / 940 | 128 / 672 / 1245 | 157 / 572 / 1010 |
| gain_ua_per_v | 1557 | 1312 | 1862 | 1419 |
| nonlinearity_pct of full scale | 0.91 | 0.91 | 0.88 | 1.02 |
| bandwidth_mhz (-3 dB) | 178 | 141 | 251 | 178 |
| phase at 1.9 MHz (deg) | -1.0 | -1.4 | -0.7 | -1.0 |
| x_settle_ns, 0.1 V step to 2 % | 11.3 | 11.0 | 9.0 | 9.3 |
| K_rel at 0.55 / 0.85 / 1.15 V (band 10) | 0.88 / 0.62 / 0.48 | 0.84 / 0.60 / 0.46 | 0.90 / 0.64 / 0.49 | 1.04 / 0.71 / 0.51 |
| supply node at 1.15 V (V) | 1.40 | 1.37 | 1.43 | 1.44 |
| vctrl input capacitance at 0.85 V (fF) | 19.1 | 19.5 | 18.6 | 21.6 |

The vctrl input capacitance is 18 to 28 fF over the window and corners (largest at 0.55 V, ss, -40 C). K_rel falls across the window because the fixed current is a larger share at the bottom. It stays within 0.56 to 0.69 /V for vctrl within 0.1 V of 0.85 V at tt.

## Interface

The fixed current is 1.0 mA at tt. The supply node reaches 1.44 V at the top of the window at 1.71 V and -40 C, so the source of ib_ring, like MVO, must stay saturated with 0.27 V across it. The bias block's current follows vdd / R, so it rises with the supply, while ROFF lowers the control current as vdd rises. The two terms partly cancel. The supply sensitivity of the frequency was not simulated.

## Not run

The tuning and start-up benches were run at tt, ss and ff only, and the V-to-I bench at its four corners. No crossing with passives against transistors was run. Phase spacing was checked once at tt in band 10 (systematic error under 0.5 ps, design-time deck) and is not part of these benches. No noise, mismatch or extracted run was made.
