# Charge pump layout

The pump is drawn by layout/cp.tcl, a Magic script that places the kit's own device generators and wires them from a table of devices. `make layout-cp` runs it in batch with the kit's rc file and writes build/layout/cp.mag and cp.gds, one flat cell named cp. `make layout-cp-plot` renders doc/cp_layout.png from the GDS through layout/plot.py.

The drawing follows cells/cp.sch with the four switch-gate dummies M54 to M57 (doc/notes/cp-switch-load.md), which the committed schematic does not hold yet (signoff/pending, layout_cp).

![pump layout](../cp_layout.png)

## Device table

The script's table `devices` holds one row for each schematic device: name, model, unit width, length, units, drain, gate, source and body. The units are drawn as fingers of the unit width, so the unit width times the units is the schematic's W times mult. A resistor's upper end stands in the drain column and its lower end in the gate column. Sizes and unit counts are given nowhere else.

The list `row` gives the order of the devices from left to right by name only:

- A device named k times is drawn as k generator cells of units / k fingers each, so the sources, the sinks and the input pairs form common-centroid lines (M14 M20 M14, M19 M23 M1 M23 M19, M25 M26 M26 M25). The units must divide by k, or the script stops.
- An `interleave` group draws its devices as one-finger cells taken in turn (M15a, M16a, M15b and so on), until each has drawn its units.
- A device in the table and not in the row, or the reverse, stops the script.

Resizing a device is therefore an edit of its row. These rows carry the devices that the pump's matching repairs touch:

| Row | Schematic device | Unit width x length (um), units | Schematic W x L (um), mult | Drawn as |
|---|---|---|---|---|
| M14 | up source | 4 x 0.5, 10 | 8 x 0.5, 5 | two cells of five fingers either side of M20 |
| M20 | replica source | 4 x 0.5, 2 | 8 x 0.5, 1 | one cell of two fingers between the M14 halves |
| M21 | replica up switch | 1 x 0.35, 1 | 1 x 0.35, 1 | one cell beside the matching amplifier |
| M22 | replica down switch | 0.42 x 0.15, 1 | 0.42 x 0.15, 1 | one cell beside M21 |
| M23 | replica sink | 2 x 1, 2 | 2 x 1, 2 | two cells of one finger either side of M1 |
| M19 | down sink | 2 x 1, 10 | 2 x 1, 10 | two cells of five fingers, outside M23 |
| M15 | up switch to out | 1 x 0.35, 5 | 1 x 0.35, 5 | one-finger cells interleaved with M16 |
| M16 | up switch to buffer | 1 x 0.35, 5 | 1 x 0.35, 5 | interleaved with M15 |
| M17 | down switch to out | 0.42 x 0.15, 5 | 0.42 x 0.15, 5 | one-finger cells interleaved with M18 |
| M18 | down switch to buffer | 0.42 x 0.15, 5 | 0.42 x 0.15, 5 | interleaved with M17 |
| M56, M57 | up switch gate dummies on dn, dnb | 1 x 0.35, 4 each | 1 x 0.35, 4 each | interleaved, left of the up switches |
| M54, M55 | down switch gate dummies on up, upb | 0.42 x 0.15, 4 each | 0.42 x 0.15, 4 each | interleaved, right of the down switches |
| M1 | ib_cp diode | 2 x 1, 1 | 2 x 1, 1 | centre of the sink line |
| M53 | buffer class A sink | 2 x 1, 11 | 2 x 1, 11 | one cell of eleven fingers after the sinks |

The capacitors have their own table `capacitors` (side, plates and the device above which each stands).

## Floorplan

Every device stands in one row, each in its own tap ring: a p+ ring on vss for the NMOS and the resistors, an n+ ring in the device's own n-well for the PMOS. The rings stand 0.5 um apart where the n-wells share a net (the wells then merge), 1.2 um apart between an n-well and a substrate ring, and 2 um apart between n-wells on different nets. The gates come out at the bottom of each transistor and the sources and drains at the top. Below the row lies the gate channel and above it the drain channel, with one metal2 track for each net in each channel, 0.5 um apart. Every terminal reaches its track by a straight metal1 stub and a via1. Each ring is tied at its top left corner to its body net. A net with tracks in both channels crosses the row once on metal1, just before the first device that uses it, and every track runs only from its first terminal to its last.

The order of the tracks keeps the sensitive nodes short and apart:

- The four switch gates take the tracks next to the row, one empty track apart, in the order upb, up, dn, dnb, so that each lies beside one net that switches the other way. en, steady while the pump runs, lies between them and ib_cp, which comes next, nearer the row than out, so that the sinks' many gate stubs stay clear of out's track.
- up_drain and down_drain take the drain tracks next to the row, one empty track apart.
- replica, up_gate, buffer, buffer_gate, ib_cp and pbias keep an empty track on either side, and out two.
- The other nets follow, the shortest first, so that each amplifier's inner nodes take the tracks nearest the row and get the shortest stubs.

The zero resistors (res_high_po, W 1 um) stand upright in the row after their amplifiers, one end to each channel. The three MIM capacitors sit above the drain channel over their amplifiers. Each bottom plate reaches its track by a metal3 stub and a via2, and each top plate by a metal4 stub, a via3 and a via2.

| Group, left to right | Devices | Arrangement |
|---|---|---|
| bias and logic | M2 to M5, M8 to M13 | one unit each |
| matching amplifier | M24 to M37, M6, R1 | input pairs split in halves, ABBA; C1 above |
| replica switches | M21, M22 | beside the matching amplifier that drives them |
| up sources | M14, M20 | W 4 um fingers: five of M14, two of M20, five of M14 |
| up switches | M56, M57, M15, M16 | eight gate dummies alternating M56 and M57, then ten W 1 um units alternating M15 and M16 |
| down switches | M17, M18, M54, M55 | ten W 0.42 um units alternating M17 and M18, then eight gate dummies alternating M54 and M55 |
| sinks | M19, M23, M1, M53 | five fingers of M19, M23, the diode M1, M23, five fingers of M19, then M53 |
| buffer amplifier | M38 to M52, M7, R2 | as the matching amplifier; C2 and C3 above |

The up sources and the replica source form one common-centroid line, and the sinks, the replica's sink and the ib_cp diode another, mirrored about M1. The input pairs of both amplifiers (M25/M26, M28/M29, M39/M40, M42/M43) are split into two halves and drawn in the order ABBA. The up and down switch pairs are drawn as alike units, interleaved. The gate dummies sit at the far side of the switches from each other, so the four switch-gate tracks run over about the same length (54 to 60 um). Devices drawn as several fingers or units merge in LVS to the schematic's sizes: M14 is ten fingers of W 4 um against five of W 8 um, M20 two of W 4 um against one of W 8 um, and each input pair device two halves.

## Results

signoff/cp.limits.toml is locked and stays in the tree. The configuration that judges the drawing is of kind analog and reads:

```
include = "signoff/cp.limits.toml"

[library]
schematic = "build/cells/{cell}.spice"

[[cell]]
name = "cp"
layout = "build/layout/cp.mag"

# up and down currents with the output held across the control window
[[bench]]
name = "pump"
cell = ["cp"]
deck = "bench/cp_match.sp"

# one down switch with a unit too many
[[fault]]
name = "fault_layout"
patch = "tests/faults/cp_switch_width.patch"
build = "make layout-cp"
fails = "lvs"
```

Until cells/cp.sch holds the dummies, the configuration is kept outside the tree, with the limits included by their absolute path and the schematic netlisted from cells/cp.sch as it stood with the dummies (`git show 796e08c^:cells/cp.sch`). `make layout-cp`, then `signoff run CONFIG -j 1 -v`:

| Check | Result |
|---|---|
| lock | 3 locked files unchanged, the limits included |
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors |
| LVS | match, 62 devices after merging, 11 ports |
| Area (cp.area_um2) | 24780 um2, 314.4 um by 78.8 um |
| Wiring capacitance (cp.wiring_fF, capacitance only) | 1098 fF |
| current_match (pump.mismatch_pct) | 0.094, 0.126 and 0.105 % at tt, ss and ff (at most 5) |
| fault_layout | caught by LVS: XM17 at W 2.52 um against the schematic's 2.1 um |
| verdict | SIGNOFF PASS |

The same check against the committed cells/cp.sch fails LVS, with 24 NMOS and 24 PMOS in the layout against 22 of each in the schematic and the gate dummies on up, upb, dn and dnb, so the dummies are not dropped as shorted devices.

The script draws the same GDS as before the table took its present form (every byte equal but the dates). In a trial the rows were edited to a resized trial schematic (down switches and their dummies of W 1 um and L 0.35 um, sources and sinks at twice the length, dummies of five units), 16 rows and nothing else, and the drawing gave DRC 0, an LVS match with that schematic and 28579 um2.

The extracted mismatch row agrees with the run above. The other figures below were taken on the same drawing before it left the tree and were not run again. pump.mismatch_pct, from bench/cp_match.sp (ib_cp 10 uA from a bench source, preset low, en high, out held from 0.55 to 1.15 V in 10 mV steps, up on and then dn on, in one ngspice run). The extracted rows come from `signoff run CONFIG`, the schematic rows from `signoff sim CONFIG pump --corner c --schematic`.

| Netlist | tt | ss | ff | Limit |
|---|---|---|---|---|
| schematic, % | 0.089 | 0.109 | 0.105 | at most 5 |
| extracted layout, % | 0.094 | 0.126 | 0.105 | at most 5 |
| extracted, up current over the window, uA | 96.6 to 99.3 | 95.5 to 97.8 | 97.0 to 100.5 | |
| extracted, down current over the window, uA | 96.6 to 99.2 | 95.5 to 97.7 | 96.9 to 100.3 | |

The pump's own design bench run on the extracted netlist, `SIGNOFF_NETLIST=build/signoff/cp/netlists/cp.spice SIGNOFF_DIR=<folder> CORNER=c python3 bench/pump_dc.py`, against the same bench on the schematic (build/cells/cp.spice, with the gate dummies):

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| mismatch_max_pct | 0.089 | 0.094 | 0.108 | 0.124 | 0.108 | 0.108 |
| net_charge_fc | -0.29 | -0.59 | -0.23 | -0.42 | -0.34 | -0.60 |
| buffer_overshoot_pct | 0.38 | 0.73 | 0.52 | 2.86 | 0.17 | 1.43 |
| replica_overshoot_pct | 0.21 | 0.10 | 0.41 | 0.39 | 0.07 | 1.83 |
| buffer_glitch_mv | 2.28 | 1.95 | 2.34 | 1.95 | 2.30 | 1.90 |

The two amplifiers settle with a few percent more overshoot on the extracted netlist. Their step response depends on the balance of the wiring on the folded mirrors' nodes (Amplifier settling on the first extracted pump). The net charge of a locked cycle moved by at most 0.3 fC, about 3 ps at the pump's 100 uA.

bench/cp_settle.sp (bias, detector, pump and loop filter, a 1 ns up and a 1 ns down pulse) was also run with the extracted pump, from a copy of signoff/pll.toml whose cp cell carries layout = "build/layout/cp.mag", against `signoff sim signoff/pll.toml cp_settle --corner c` on the schematic. The deck's own wire estimates on up, upb, dn, dnb and the pump output stayed in both runs.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| enable_settle_ns | 120 | 120 | 160 | 160 | 100 | 100 |
| pulse_up_fc | 113.9 | 119.1 | 97.2 | 95.9 | 143.5 | 145.3 |
| pulse_down_fc | -100.3 | -108.0 | -89.3 | -90.6 | -134.4 | -136.2 |
| tail_up_pct, 0.55 / 0.85 / 1.15 V | 0.67 / 0.57 / 0.66 | 2.46 / 2.11 / 2.08 | 0.82 / 0.76 / 0.73 | 2.53 / 2.47 / 2.55 | 0.53 / 0.00 / 0.08 | 1.99 / 1.54 / 1.56 |
| tail_down_pct, 0.55 / 0.85 / 1.15 V | 0.79 / 0.60 / 0.61 | 2.80 / 2.46 / 2.22 | 0.85 / 0.76 / 0.72 | 2.65 / 2.50 / 2.38 | 0.67 / 0.48 / 0.54 | 2.04 / 1.55 / 1.63 |

The tails grow to about 2.5 % of the pulse's charge, still delivered 5 to 20 ns after the pulse and so within its own reference period. Deleting the wiring capacitors between out and the other signal nets (pbias, buffer, down_drain, up_drain, replica_down) from the extracted netlist brought the tails at tt to 1.5 to 2.0 %, so part of the growth comes in through out's wiring and the rest follows the amplifiers' slower recovery. At tt both pulses deliver more charge than on the schematic, the up pulse 5 % and the down pulse 8 %. With the wiring capacitors of up, upb, dn and dnb deleted they fell to 106.6 and -98.6 fC, so the change comes from the detector driving the extracted switch-gate wiring (11 to 15 fF on each, against the core's 3 fF estimates). The loop's zero-charge offset must therefore be taken on the extracted pump.

Wiring loads of the extracted netlist (build/signoff/cp/netlists/cp.spice, every capacitor that touches the net):

| Net | fF | Net | fF |
|---|---|---|---|
| vdd | 331 | replica | 59 |
| buffer (C3's plate edge included) | 190 | up_drain, down_drain | 47.5, 50.3 |
| out | 105 | up_gate, buffer_gate | 33.9, 30.2 |
| ib_cp | 93 | amplifier inner nodes | 12 to 33 |
| up, upb, dn, dnb | 12.1, 11.2, 13.5, 14.6 | match_zero, buffer_zero | 34.8, 34.1 |

On the extracted pump the pump bench of signoff/pll.toml reads a static phase error of 74.7 ps at tt, over its 60 ps row, through the wiring of the switch gates and of up_drain and down_drain (doc/notes/cp-layout-offset.md). Not run: mismatch samples (the row has none), resistance extraction (signoff extracts capacitance only), and the loop bench on the extracted pump.
