# Charge pump layout

The pump is drawn by layout/cp.tcl, a Magic script that places the kit's own device generators and wires them from a table of devices. `make layout-cp` runs it in batch with the kit's rc file and writes build/layout/cp.mag and cp.gds, one flat cell named cp. `make layout-cp-plot` renders doc/cp_layout.png from the GDS through layout/plot.py.

The drawing follows cells/cp.sch, with the switch-gate dummies M54 to M57 (doc/notes/cp-switch-load.md) and the matched source, sink and switch units (doc/notes/cp-matching.md).

![pump layout](../cp_layout.png)

## Device table

The script's table `devices` holds one row for each schematic device: name, model, unit width, length, units, drain, gate, source and body. The units are drawn as fingers of the unit width, so the unit width times the units is the schematic's W times mult. A resistor's upper end stands in the drain column and its lower end in the gate column. Sizes and unit counts are given nowhere else.

The list `row` gives the order of the devices from left to right by name only:

- A device named k times is drawn as k generator cells of units / k fingers each, so the sources, the sinks and the input pairs form common-centroid lines (M14 M20 M14, M19 M23 M1 M23 M19, M25 M26 M26 M25). The units must divide by k, or the script stops.
- An `interleave` group draws its devices as one-finger cells taken in turn (M15a, M16a, M15b and so on), until each has drawn its units.
- A device in the table and not in the row, or the reverse, stops the script.

Resizing a device is therefore an edit of its row. These rows carry the devices of the pump's matching and switch-load repairs:

| Row | Schematic device | Unit width x length (um), units | Schematic W x L (um), mult | Drawn as |
|---|---|---|---|---|
| M14 | up source | 6 x 0.75, 10 | 12 x 0.75, 5 | two cells of five fingers either side of M20 |
| M20 | replica source | 6 x 0.75, 2 | 12 x 0.75, 1 | one cell of two fingers between the M14 halves |
| M21 | replica up switch | 1 x 0.35, 1 | 1 x 0.35, 1 | one cell beside the matching amplifier |
| M22 | replica down switch | 1 x 0.35, 1 | 1 x 0.35, 1 | one cell beside M21 |
| M15, M16 | up switches to out and to the buffer | 1 x 0.35, 5 each | 1 x 0.35, 5 each | one-finger cells, alternating M15 and M16 |
| M54, M55 | down switch gate dummies on up, upb | 1 x 0.35, 5 each | 1 x 0.35, 5 each | one-finger cells, alternating, right of the up switches |
| M56, M57 | up switch gate dummies on dn, dnb | 0.9 x 0.35, 5 each | 0.9 x 0.35, 5 each | one-finger cells, alternating, left of the down switches |
| M17, M18 | down switches to out and to the buffer | 1 x 0.35, 5 each | 1 x 0.35, 5 each | one-finger cells, alternating M17 and M18 |
| M19 | down sink | 4 x 2, 10 | 4 x 2, 10 | two cells of five fingers, outside M23 |
| M23 | replica sink | 4 x 2, 2 | 4 x 2, 2 | two cells of one finger either side of M1 |
| M1 | ib_cp diode | 4 x 2, 1 | 4 x 2, 1 | centre of the sink line |
| M53 | buffer class A sink | 4 x 2, 11 | 4 x 2, 11 | one cell of eleven fingers after the sinks |
| M2, M24, M38 | bias and tail half units | 2 x 2, 1 | 2 x 2, 1 | one cell each |

The capacitors have their own table `capacitors` (side, plates and the device above which each stands).

## Floorplan

Every device stands in one row, each in its own tap ring: a p+ ring on vss for the NMOS and the resistors, an n+ ring in the device's own n-well for the PMOS. The rings stand 0.5 um apart where the n-wells share a net (the wells then merge), 1.2 um apart between an n-well and a substrate ring, and 2 um apart between n-wells on different nets. The gates come out at the bottom of each transistor and the sources and drains at the top. Below the row lies the gate channel and above it the drain channel, with one metal2 track for each net in each channel, 0.5 um apart. Every terminal reaches its track by a straight metal1 stub and a via1. Each ring is tied at its top left corner to its body net. A net with tracks in both channels crosses the row once on metal1, just before the first device that uses it, and every track runs only from its first terminal to its last.

The order of the tracks keeps the sensitive nodes short and apart:

- The four switch gates take the tracks next to the row in the order upb, dnb, up, dn. Nets that switch together lie side by side (upb with dnb, up with dn), one empty track apart, and two empty tracks part the pairs, so that no gate track runs beside its complement. en, steady while the pump runs, lies between them and ib_cp, which comes next, nearer the row than out, so that the sinks' many gate stubs stay clear of out's track.
- up_drain and down_drain take the drain tracks next to the row, one empty track apart.
- replica, up_gate, buffer, buffer_gate, ib_cp and pbias keep an empty track on either side, and out two.
- The other nets follow, the shortest first, so that each amplifier's inner nodes take the tracks nearest the row and get the shortest stubs.

The zero resistors (res_high_po, W 1 um) stand upright in the row after their amplifiers, one end to each channel. The three MIM capacitors sit above the drain channel over their amplifiers. Each bottom plate reaches its track by a metal3 stub and a via2, and each top plate by a metal4 stub, a via3 and a via2.

| Group, left to right | Devices | Arrangement |
|---|---|---|
| bias and logic | M2 to M5, M8 to M13 | one unit each |
| matching amplifier | M24 to M37, M6, R1 | input pairs split in halves, ABBA; C1 above |
| replica switches | M21, M22 | beside the matching amplifier that drives them |
| up sources | M14, M20 | W 6 um fingers: five of M14, two of M20, five of M14 |
| switches | M15, M16, M54, M55, M56, M57, M17, M18 | ten units alternating M15 and M16, ten gate dummies alternating M54 and M55, ten alternating M56 and M57, ten alternating M17 and M18 |
| sinks | M19, M23, M1, M53 | five fingers of M19, M23, the diode M1, M23, five fingers of M19, then M53 |
| buffer amplifier | M38 to M52, M7, R2 | as the matching amplifier; C2 and C3 above |

The up sources and the replica source form one common-centroid line, and the sinks, the replica's sink and the ib_cp diode another, mirrored about M1. The input pairs of both amplifiers (M25/M26, M28/M29, M39/M40, M42/M43) are split into two halves and drawn in the order ABBA. The up and down switch pairs are drawn as alike units, interleaved. The sources stand beside the up switches and the sinks beside the down switches, and each set of gate dummies stands beside the switches whose gate nets it shares: M54 and M55 (on up and upb) next to M15 and M16, M56 and M57 (on dn and dnb) next to M17 and M18. The tracks of up and upb then run over the up switches and their dummies only, and those of dn and dnb over the down switches and theirs, 40.5 to 46.5 um against 63 to 69 um with the dummies at the far sides. up_drain and down_drain reach over the dummies of both sides and run 87 and 107 um, against 62 and 83 um. Devices drawn as several fingers or units merge in LVS to the schematic's sizes: M14 is ten fingers of W 6 um against five of W 12 um, M20 two of W 6 um against one of W 12 um, and each input pair device two halves.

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

The configuration is kept outside the tree, with the limits included by their absolute path, until the pump is drawn again with shared-diffusion switches (signoff/pending, layout_cp), so every figure below comes from a design run of it and none from CI. The schematic is cells/cp.sch as committed, netlisted by `make netlist`. `make layout-cp`, then `signoff run CONFIG -j 1 -v`:

| Check | Result |
|---|---|
| lock | 3 locked files unchanged, the limits included |
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors |
| LVS | match, 62 devices after merging, 11 ports |
| Area (cp.area_um2) | 28452 um2, 358.8 um by 79.3 um |
| Wiring capacitance (cp.wiring_fF, capacitance only) | 1173 fF |
| current_match (pump.mismatch_pct) | 0.046, 0.063 and 0.052 % at tt, ss and ff (at most 5) |
| fault_layout | caught by LVS: XM17 at W 6 um against the schematic's 5 um |
| verdict | SIGNOFF PASS |

The table then followed the pump's last change, the gate dummies on the replica's source nodes (replica_down and replica_up, with M56 and M57 0.95 and 1.05 um wide) and sink units of W 3.5 um (rows M19, M23 and M54 to M57). The same run on that drawing gave DRC 0, an LVS match, 28452 um2, a current match of 0.051, 0.066 and 0.059 % at tt, ss and ff on the extracted netlist, the fault caught by LVS, and SIGNOFF PASS. The tables below and the offset runs (Zero-charge offset of the extracted pump) were made on the drawing before that change.

Bringing the table to the matched schematic was an edit of 16 device rows, and the order of the switch groups and of the gate tracks was changed with it. The area grew from 24780 um2 by the longer sources and sinks and the two added dummy units.

pump.mismatch_pct comes from bench/cp_match.sp (ib_cp 10 uA from a bench source, preset low, en high, out held from 0.55 to 1.15 V in 10 mV steps, up on and then dn on, in one ngspice run). The extracted rows come from `signoff run CONFIG`, the schematic rows from `signoff sim CONFIG pump --corner tt,ss,ff --schematic`.

| Netlist | tt | ss | ff | Limit |
|---|---|---|---|---|
| schematic, % | 0.043 | 0.059 | 0.050 | at most 5 |
| extracted layout, % | 0.046 | 0.063 | 0.052 | at most 5 |
| extracted, up current over the window, uA | 98.3 to 100.1 | 98.1 to 99.6 | 98.2 to 100.6 | |
| extracted, down current over the window, uA | 98.3 to 100.0 | 98.1 to 99.5 | 98.2 to 100.6 | |

Wiring loads of the extracted netlist (build/signoff/cp/netlists/cp.spice, every capacitor that touches the net), against the drawing of the earlier table:

| Net | fF | Earlier drawing, fF | Largest parts (fF) |
|---|---|---|---|
| up | 10.2 | 12.1 | vss 5.01, upb 2.24, vdd 1.20, en 1.03 |
| upb | 9.0 | 11.2 | vss 4.25, up 2.24, vdd 1.52, down_drain 0.34 |
| dn | 12.0 | 13.5 | vss 5.37, dnb 2.60, en 2.20, vdd 1.22 |
| dnb | 9.3 | 14.6 | vss 4.65, dn 2.60, vdd 1.37, up_drain 0.29 |
| up_drain | 56.3 | 47.5 | vdd 30.58, vss 10.34, buffer 4.07, out 3.98 |
| down_drain | 59.2 | 50.3 | vss 42.09, out 4.36, buffer 4.35, up_drain 3.47 |
| out | 112 | 105 | vss 51.22, vdd 12.62, buffer 10.45, pbias 9.51 |
| buffer (C3's plate edge included) | 199 | 190 | vss 115.57, buffer_zero 23.63, vdd 22.51, out 10.45 |
| ib_cp | 122 | 93 | vss 68.38, vdd 16.05, en 15.56, buffer 9.11 |
| replica | 59.5 | 59 | match_zero 23.49, vss 17.47, match_source 6.43, out 2.06 |

The coupling between complementary gate nets fell from 4.1 to 4.9 fF to 2.2 to 2.6 fF, and ib_cp has none to the switch gates. up_drain and down_drain grew with the two added dummy units a side (20 terminals of dummies each against 16) and with the larger source and sink fingers, and they couple by 3.5 fF where their tracks overlap over the dummies.

On the extracted pump the pump bench of signoff/pll.toml reads a static phase error of 34.2 ps at tt, within its 60 ps row (doc/notes/cp-layout-offset.md).

The pump's own design bench run on the extracted netlist, `SIGNOFF_NETLIST=<root>/build/signoff/cp/netlists/cp.spice SIGNOFF_DIR=<folder> CORNER=c python3 bench/pump_dc.py` (VDD=1.71 TEMP=105 for the hot corner), against the same bench on the schematic:

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | ff 1.71 V 105 C schematic | ff 1.71 V 105 C extracted |
|---|---|---|---|---|---|---|---|---|
| mismatch_max_pct | 0.043 | 0.046 | 0.059 | 0.063 | 0.050 | 0.052 | 0.138 | 0.146 |
| net_charge_fc | -0.12 | -0.40 | -0.10 | -0.20 | -0.06 | -0.45 | 0.12 | 0.14 |
| buffer_overshoot_pct | 0.40 | 6.45 | 0.56 | 12.39 | 0.14 | 9.52 | 1.99 | 23.90 |
| replica_overshoot_pct | 0.15 | 1.72 | 0.37 | 0.31 | 0.03 | 6.45 | 0.36 | 14.94 |
| buffer_settle_ns | 28.8 | 33.1 | 29.5 | 31.9 | 25.9 | 32.6 | 31.0 | 35.5 |
| buffer_glitch_mv | 1.36 | 1.04 | 1.44 | 0.95 | 1.71 | 1.78 | 2.60 | 1.66 |

The net charge of a locked cycle moves by at most 0.4 fC, about 4 ps at the pump's 100 uA. With en between the switch-gate pairs and dn two tracks from ib_cp it read -0.61 and -0.87 fC at tt and ff, through 2.3 fF from dn and up to ib_cp, so en stays beside ib_cp (doc/notes/cp-layout-bias-coupling.md).

The amplifiers ring on the extracted netlist, far more than on the earlier drawing (buffer_overshoot_pct 0.73 % at tt). The matching loop causes it. At tt, on a drawing that differed only in the order of the gate tracks (6.47 %), deleting the wiring capacitors of the matching amplifier's inner nodes (match_source, match_sink, match_fold_p, match_fold_n and the two tails) brought the two overshoots to 0.55 and 0.17 %, and deleting those of replica, replica_up and replica_down to 0.67 and 0.34 %, while deleting the buffer amplifier's own did not help (9.1 %). The present table drawn in the earlier order gave 5.85 %, so the order of the switches plays little part. The larger source units put 2.25 times the gate area on up_gate and bring the matching loop's second pole down (doc/notes/cp-matching.md, 1.99 % on the schematic at the hot corner), and the wiring of its folded mirror takes the rest of the margin. The matching amplifier's compensation and the wiring of its mirror nodes are to be settled with the drawing that follows.

Not run on this drawing: mismatch samples (the row has none), resistance extraction (signoff extracts capacitance only), bench/cp_settle.sp with the extracted pump, and the loop bench on the extracted pump. On the drawing of the earlier table and schematic the tails after a 1 ns pulse of bench/cp_settle.sp grew from under 0.9 % to about 2.5 % of the pulse's charge, still delivered within the pulse's own reference period.
