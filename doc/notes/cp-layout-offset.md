# Zero-charge offset of the extracted pump

With the matched pump and the detector's wider output chain (three units in its output inverters, two in the rest of the chain), extracting the drawn pump (layout/cp.tcl, capacitance only) moves the pump bench's zero-charge offset at tt from +6.8 to -11.5 ps over the control window to +16.7 to -34.2 ps, so the static phase error of 34.2 ps meets its 60 ps row with the detector still a schematic. Before those repairs the same extraction moved it from +2.9 to -10.2 ps to -19.2 to -74.7 ps.

On the earlier pump two wiring capacitances did it together. The wiring on the switch gates up, upb, dn and dnb (11 to 15 fF each, beside the 3 fF wire estimate that the bench keeps on each) slowed the detector's outputs so much that they no longer reached the supply within the reset pulse. The wiring on the switches' source nodes up_drain and down_drain (47.5 and 50.3 fF) then took the current of the source or sink while neither switch of its pair conducts well, and the idle switch refilled that node from the buffer node after the pulse. That charge was missing from out. The down side lost most, because dn and dnb carried more wiring than up and upb, and at a high output the down switch's source sits 0.7 V above vss, so dn must come close to the supply to turn it on.

## Runs on the matched pump

The configuration lies outside the tree, as for the earlier runs below, now with cp's schematic cells/cp.sch as committed (build/cells/cp.spice), which the drawing follows. The detector and every other block are their schematics. `make layout-cp`, then:

| Netlist of cp | Command |
|---|---|
| schematic | `signoff sim signoff/pll.toml pump --corner tt --samples 0 -j 1` |
| extracted layout | `signoff sim CONFIG pump --corner tt --samples 0 -j 1` |

Zero-charge offset (ps, positive is fb late), beside the earlier runs. The column "earlier order" is the present table drawn with the switch groups and gate tracks in the order of the earlier drawing, from the same configuration with its layout in another folder.

| vctrl (V) | earlier pump, schematic with dummies | earlier pump, extracted | schematic | extracted, earlier order | extracted |
|---|---|---|---|---|---|
| 0.55 | 2.896 | -19.232 | 6.837 | 14.145 | 16.692 |
| 0.65 | 0.928 | -31.842 | 3.704 | 4.565 | 7.927 |
| 0.75 | -1.648 | -43.781 | -0.354 | -8.634 | -4.311 |
| 0.85 | -4.561 | -53.895 | -5.813 | -21.633 | -17.302 |
| 0.95 | -6.808 | -61.164 | -9.766 | -30.770 | -26.411 |
| 1.05 | -8.641 | -68.343 | -11.307 | -35.415 | -31.175 |
| 1.15 | -10.206 | -74.695 | -11.484 | -38.399 | -34.208 |
| phase_error_ps (limit 60) | 10.206 | 74.695 | 11.484 | 38.399 | 34.208 |
| spur_dbc, N = 12 to 16 | -96.82 to -95.37 | -94.24 to -92.66 | -95.15 to -93.62 | -92.84 to -89.6 | -95.46 to -91.85 |

The shift that extraction adds fell from -22 to -64 ps to +10 to -23 ps. Most of that comes from the detector's wider output chain, which drives the extracted gate load closer to the supply within the reset pulse, as the diagnostic below with the output inverters doubled had shown (+9.6 to -33.0 ps on the dense pass). The new order of the table takes about 4 ps more off from 0.75 V up and adds 2.5 to 3.4 ps at 0.55 and 0.65 V. With en between the two pairs of gate tracks instead of beside ib_cp, the same run read 33.2 ps, within the bench's resolution. The shift keeps its shape: positive at the low end of the window and growing negative towards 1.15 V, so a lock point near 0.85 V sits about 11.5 ps further from the reference edge than on the schematic. The bands, lock voltages and gains are the same in the three runs of the matched pump. The extracted run took 209 s of CPU against 158 s on the schematic, 50 s of it in the charge runs against 37 s.

bench/pump_charge.sp's dense pass at 0.55, 0.85 and 1.15 V with the bench's 55 ps fb edge, on the cells of these runs, compared the order of the switch groups and gate tracks (ps). Every layout passed DRC and LVS.

| Layout of the switches and gate tracks | up, upb, dn, dnb wiring (fF) | up_drain, down_drain (fF) | 0.55 V | 0.85 V | 1.15 V |
|---|---|---|---|---|---|
| schematic | | | 5.37 | -4.39 | -8.87 |
| earlier order | 13.7, 12.7, 15.0, 16.3 | 52.1, 54.8 | 12.96 | -19.55 | -36.11 |
| earlier groups, tracks upb, dnb, en, up, dn | 15.7, 12.4, 16.1, 14.3 | 52.1, 54.8 | 15.61 | -15.71 | -30.98 |
| and the dummies between the switches, each beside the switches on its own node | 15.8, 12.3, 15.9, 14.0 | 52.2, 54.7 | 15.78 | -15.42 | -30.84 |
| the dummies between the switches, each beside the switches whose gates it shares, tracks as above | 11.9, 9.1, 12.5, 10.2 | 56.3, 59.2 | 15.15 | -15.14 | -30.94 |
| and with up, dn nearest the row | 8.3, 12.6, 10.2, 12.5 | 56.3, 59.2 | 15.13 | -14.96 | -31.40 |
| and with each dummy set as one cell of five fingers | 8.9, 7.1, 9.4, 7.3 | 41.4, 43.0 | 14.41 | -10.13 | -23.65 |
| kept: the same groups, tracks upb, dnb, up, dn, en, ib_cp | 10.2, 9.0, 12.0, 9.3 | 56.3, 59.2 | 15.43 | -15.66 | -31.99 |

Taking the complementary tracks apart gave 4 to 5 ps, and the order of the groups and of the pairs barely mattered, though the kept groups give the shortest gate tracks. en was kept beside ib_cp, two empty tracks parting the pairs, because with dn two tracks from ib_cp the pump's net charge at ff read -0.87 fC against -0.45 fC (doc/notes/cp-layout.md). Drawing each set of dummies as one cell of five fingers with shared diffusion, which the table can do but which gives up their interleaving, cut the gate wiring by a quarter and up_drain and down_drain by 15 fF each and took 5 to 7 ps more off at 0.85 and 1.15 V than the same groups with en between the pairs, on 26371 um2. The dense pass reads up to 3.6 ps from its interpolation over the central cycles.

## Runs on the earlier pump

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

The table and track order now keep complementary gate tracks apart (upb beside dnb, up beside dn, two empty tracks between the pairs) and the sources and sinks beside their switches. The rest needs the drawing that follows:

- Shared-diffusion switch cells. Each switch pair and its dummies drawn as multi-finger cells whose fingers share diffusion, in place of 40 one-finger cells in rings of their own, with the interleaving kept inside the cell by alternating gates. Drawing only the dummies as five-finger cells took 5 to 7 ps off at 0.85 and 1.15 V, so the switches should give more.
- up_drain and down_drain short and alike. They now run 87 and 107 um and carry 56.3 and 59.2 fF, and they couple by 3.5 fF where they overlap over the dummies. Shared diffusion and source and sink fingers abutting their switches would cut the terminals and the track lengths, and a vss track between them would take out the coupling.
- The detector drawn and judged with the pump. Its outputs must reach the supply within the reset pulse with the extracted gate load, and the pump bench must run on both extracted cells (signoff/pending, layout_in_loop). With the detector a schematic the nominal phase error is now 34.2 ps at tt, and the worst mismatch sample on the schematic lay 11 ps beyond the nominal offset (doc/notes/cp-matching.md), so the drawn detector's wiring must add well under 15 ps.
