# Amplifier settling on the first extracted pump

The first drawn pump that passed DRC and LVS held the row (pump.mismatch_pct 0.094 % at tt), but its amplifiers rang. The pump's design bench on the extracted netlist, `SIGNOFF_NETLIST=build/signoff/cp/netlists/cp.spice SIGNOFF_DIR=<folder> CORNER=tt python3 bench/pump_dc.py`, gave buffer_overshoot_pct 20.5 and replica_overshoot_pct 4.3 against 0.38 and 0.21 on the schematic. That layout crossed each net between the channels beside its first device, kept the three capacitors together at the right end and the resistors after the row, and stacked the tracks in the order of first use.

The cause was found by deleting wiring capacitors from the extracted netlist. With every capacitor on the matching amplifier's nets removed, both followers settled as on the schematic (0.35 and 0.23 %). Those nets ran the length of the row: replica carried 96 fF and up_gate 103 fF, and their tracks lay beside the buffer's, with 30 fF and 28 fF of coupling to it.

Three changes followed, each checked with the same bench:

| Layout | buffer_overshoot_pct, tt / ss / ff | replica_overshoot_pct, tt / ss / ff |
|---|---|---|
| first extracted | 20.5 / - / - | 4.3 / - / - |
| each amplifier grouped with its resistor, capacitors and the replica switches | 3.3 / - / - | 1.1 / - / - |
| and an empty track beside each amplifier input and output | 1.5 / 9.5 / 0.8 | 0.78 / 0.38 / 4.1 |
| and the shortest nets on the tracks nearest the row | 0.71 / 3.16 / 2.44 | 0.09 / 0.38 / 2.03 |
| and ib_cp next to en, out two tracks apart from its neighbours | 0.73 / 2.86 / 1.43 | 0.10 / 0.39 / 1.83 |
| schematic | 0.38 / 0.52 / 0.17 | 0.21 / 0.41 / 0.07 |

What remains lies in the folded mirrors' nodes (source, sink, fold_p, fold_n and the tails). At ss, on the layout of the fourth row of the table, deleting either their coupling to one another or their capacitance to the supplies brought buffer_overshoot_pct from 3.16 to 0.64 %, so the response depends on how evenly the wiring loads the two sides of each amplifier. A row of single devices cannot make those loads equal, because the four mirror nodes of each amplifier form a ring of connections and one link always runs back across the group. The amplifiers' schematic was not changed. buffer_settle_ns is 30.9 to 31.6 ns on the extracted netlist against 25.3 to 29.3 ns on the schematic.
