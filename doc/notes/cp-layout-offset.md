# Zero-charge offset of the extracted pump

Extracting the drawn pump (layout/cp.tcl, capacitance only) moves the pump bench's zero-charge offset at tt from +2.9 to -10.2 ps over the control window to -19.2 to -74.7 ps, so the static phase error misses its 60 ps row. Two wiring capacitances do it together. The wiring on the switch gates up, upb, dn and dnb (11 to 15 fF each, beside the 3 fF wire estimate that the bench keeps on each) slows the detector's outputs so much that they no longer reach the supply within the reset pulse. The wiring on the switches' source nodes up_drain and down_drain (47.5 and 50.3 fF) then takes the current of the source or sink while neither switch of its pair conducts well, and the idle switch refills that node from the buffer node after the pulse. That charge is missing from out. The down side loses most, because dn and dnb carry more wiring than up and upb, and at a high output the down switch's source sits 0.7 V above vss, so dn must come close to the supply to turn it on.

## Runs

The configuration of the runs lies outside the tree. It includes signoff/pll.limits.toml, lists the cells and the pump bench (bench/pump.py) as signoff/pll.toml does, and gives cp the layout build/layout/cp.mag and as schematic cells/cp.sch with the four switch-gate dummies (`git show 796e08c^:cells/cp.sch`, which the drawing follows). The detector and every other block are their schematics. `make layout-cp`, then:

| Netlist of cp | Command |
|---|---|
| cells/cp.sch as committed, no dummies | `signoff sim signoff/pll.toml pump --corner tt --samples 0 -j 1` |
| schematic with the dummies | `signoff sim CONFIG pump --corner tt --schematic` (with its eight mismatch samples, 2.9 to 36.1 ps) |
| extracted layout | `signoff sim CONFIG pump --corner tt --samples 0 -j 1` |

Zero-charge offset (ps, positive is fb late):

| vctrl (V) | schematic, no dummies | schematic, dummies | extracted |
|---|---|---|---|
| 0.55 | -2.290 | 2.896 | -19.232 |
| 0.65 | -3.668 | 0.928 | -31.842 |
| 0.75 | -5.485 | -1.648 | -43.781 |
| 0.85 | -7.092 | -4.561 | -53.895 |
| 0.95 | -8.196 | -6.808 | -61.164 |
| 1.05 | -8.641 | -8.641 | -68.343 |
| 1.15 | -9.071 | -10.206 | -74.695 |
| phase_error_ps (limit 60) | 9.071 | 10.206 | 74.695 |
| spur_dbc, N = 12 to 16 | -94.13 to -92.38 | -96.82 to -95.37 | -94.24 to -92.66 |

The bands, lock voltages and gains are the same in all three runs. The extracted run took 224 s of CPU against 157 s, 53 s of the difference in the charge runs (83 s against 30 s), where offsets beyond 60 ps take the whole coarse pass.

The earlier design runs that read -5 to -26 ps at 1.15 V, and 112 ps for a mismatch sample at ss with both cells extracted, had a revised detector, whose output chain had been widened for its layout (doc/notes/cp-switch-load.md), and the 112 ps sample also that detector's drawing. Neither was kept, so those runs cannot be repeated.

## Waveforms

The charge deck's central cycle (fb on time) at 0.55 and 1.15 V, with 0 V sources in series with the out-side switches M15 and M17, saving up, upb, dn, dnb and the pump's up_drain, down_drain and buffer. Widths are at mid-swing, and the charges are one reference period through each switch into out:

| Figure | 0.55 V schematic | 0.55 V extracted | 1.15 V schematic | 1.15 V extracted |
|---|---|---|---|---|
| up rises after ref (ps) | 321 | 383 | 335 | 398 |
| dn rises after ref (ps) | 322 | 392 | 333 | 404 |
| up, dn width (ps) | 246, 245 | 207, 194 | 235, 236 | 188, 178 |
| up, dn peak (V) | 1.84, 1.84 | 1.59, 1.51 | 1.84, 1.84 | 1.52, 1.44 |
| charge through M15 (fC) | 23.3 | 17.4 | 24.6 | 22.2 |
| charge through M17 (fC) | 23.6 | 12.8 | 23.4 | 3.2 |
| down_drain before the pulse (V) | 0.460 | 0.467 | 0.694 | 0.699 |
| down_drain dip (mV) | -208 | -251 | -347 | -413 |
| up_drain rise (mV) | 287 | 192 | 172 | 101 |

With out at 1.15 V on the extracted pump, dn reaches 1.44 V for about 50 ps. M17's source (down_drain) sits at 0.70 V, so M17 carries at most 54 uA while dnb has already turned M18 off, and the sink pulls down_drain from 0.70 to 0.29 V instead of drawing from out. M18 refills it from the buffer node after the pulse, within 10 mV by 1.15 ns after the reference edge. On the schematic dn reaches the supply and M17 restores down_drain during the pulse (186 uA at its peak), and only the dip as the pulse ends, when both switches are half on, is refilled from the buffer node.

## Which capacitance

bench/pump_charge.sp with its dense pass at 0.55, 0.85 and 1.15 V and the bench's 55 ps fb edge, on the cells of the extracted run, with the named wiring capacitors (Cw) deleted from the extracted cp or copied into the schematic's cp (ps):

| Netlist of cp | 0.55 V | 0.85 V | 1.15 V |
|---|---|---|---|
| schematic, dummies | 2.63 | -3.82 | -8.36 |
| extracted | -17.78 | -53.51 | -71.14 |
| extracted, every Cw deleted | 4.11 | -3.80 | -8.95 |
| extracted, none on up, upb, dn, dnb | 11.82 | -10.71 | -23.10 |
| extracted, dn to dnb and up to upb deleted | 8.01 | -25.53 | -40.40 |
| extracted, none on down_drain | 2.47 | -21.43 | -36.90 |
| extracted, none on up_drain | -29.09 | -60.03 | -72.88 |
| extracted, none on the gates and down_drain | 15.10 | 4.01 | -6.53 |
| schematic and the Cw of up, upb, dn, dnb | -13.94 | -28.13 | -36.36 |
| schematic and the Cw of up_drain, down_drain | 11.22 | -10.82 | -23.40 |
| schematic and both | -17.92 | -52.56 | -69.90 |
| detector's output inverters doubled, schematic | 0.12 | -4.67 | -3.88 |
| detector's output inverters doubled, extracted | 9.57 | -20.68 | -32.96 |

The dense pass reads up to 3.6 ps from the bench's interpolation over the central cycles. The extracted junction areas (up_drain 26.7 um2 against 19.1, down_drain 12.3 against 9.0) barely matter: with every wiring capacitor deleted the offsets lie within 1.5 ps of the schematic's. The six nets' wiring alone gives the whole shift, and from 0.85 V up either part alone gives at most half of it. up_drain's wiring works against down_drain's, because it holds back up charge the same way. The doubled output inverters (MP23, MN23, MP25, MN25, MP30, MN30, MP32, MN32 of cells/pfd.sch at mult 2, a diagnostic only) cut the shift at 0.85 and 1.15 V from 50 and 63 ps to 16 and 29 ps and turn it to +9.5 ps at 0.55 V, so the shift depends on the detector's drive as much as on the pump's wiring.

| Net | Wiring (fF) | Largest parts (fF) |
|---|---|---|
| dn | 13.5 | dnb 4.87, vss 4.14, up 2.32, vdd 1.10 |
| dnb | 14.6 | dn 4.87, vss 4.34, en 3.10, vdd 0.98 |
| up | 12.1 | upb 4.10, vss 3.33, dn 2.32, vdd 1.20 |
| upb | 11.2 | up 4.10, vss 4.08, vdd 1.51 |
| down_drain | 50.3 | vss 36.99, buffer 5.78, out 5.77, ib_cp 1.19 |
| up_drain | 47.5 | vdd 28.78, vss 8.33, buffer 4.03, out 3.98, up_gate 1.47 |

The four gate tracks run 54 to 60 um side by side, one empty track apart, in the order upb, up, dn, dnb. up lies beside upb and dn beside dnb, so those couplings swing at both ends and load each output twice. up_drain and down_drain reach 32 terminals each over 54 and 61 um of track.

## What the drawing needs

- Short switch-gate tracks: the switches and their dummies as multi-finger cells that share diffusion, not 36 cells in rings of their own.
- No complementary gate tracks side by side: nets that switch together beside each other (upb with dnb, up with dn) and en between the two pairs.
- up_drain and down_drain small and about equal: few and short stubs, with the source and sink fingers next to their switches. Each node's loss grows with its capacitance, and the two sides cancel only while they are alike.
- The detector drawn and judged with the pump: its outputs must reach the supply within the reset pulse with the extracted gate load, and the pump bench must run on both extracted cells (signoff/pending, layout_in_loop).
