# Switch gate load on the detector's outputs

The dummies below are not part of the design yet (signoff/pending, pump_switch_loads). With the models of I times the pulse width, the loop bench's ten transistor cycles then missed the model comparison at tt and ff (26 % of a 50 ps step, against 8.7 % without them at tt), because the dummies move the detector and pump's zero-charge offset and gain near lock, which those models did not carry. The models now carry the measured charge, and in a design run with the dummies the comparison read 0.5 to 4.1 % at tt, ss and ff (Model agreement in the loop bench, Design run with the pump's gate dummies), so the dummies can go into the pump with the other held-back repairs.

The detector drives the pump's switches directly: up and upb the two up switches (M16, M15), dn and dnb the two down switches (M17, M18). With the detector driving the pump, up reached mid-swing later than dn, and upb later than dnb.

## Seen

bench/pump_skew.sp runs the bias, the detector and the pump as in pll_core, with the core's wire estimates, ref and fb aligned from 50 ohm with 100 ps edges, the pump enabled and its output held at 0.55, 0.85 and 1.15 V. Each figure is the time at mid-swing of the third edge of up less that of dn (rise, fall), and of upb less dnb (upb fall, upb rise). `CORNER=c python3 bench/pump.py --skew` runs it. With the pump as it was, and the detector with its reset path of one OAI21, at 0.85 V (ps):

| Corner | rise | fall | upb fall | upb rise |
|---|---|---|---|---|
| tt | 17.12 | 4.16 | 5.08 | 18.93 |
| ss | 22.71 | 7.71 | 7.94 | 23.85 |
| ff | 13.65 | 2.16 | 3.17 | 15.44 |

At 1.15 V the rising skew grew to 26.6 ps at tt and 33.8 ps at ss.

## Cause

Each up switch is five pfet_01v8_lvt units (W 1 um, L 0.35 um), each down switch five nfet_01v8 units (W 0.42 um, L 0.15 um), so up and upb carried about 5.6 times the gate area of dn and dnb. The detector's two sides are identical, so the heavier side is slower. The rising edges show most of it, because the detector's cross-coupled pair holds each output until its complement has fallen, so a rising edge also waits for the other output's load. The skew grows with the output voltage, because the up switches' source (up_drain) rises with it and their channels stay inverted further into the edge.

## Fix

Four gate dummies in cells/cp.sch give each of up, upb, dn and dnb one set of up switch gates and one set of down switch gates:

| Device | Type and size | Gate | Drain, source | Body |
|---|---|---|---|---|
| M54 | nfet_01v8, W 0.42 um, L 0.15 um, 4 units | up | down_drain | vss |
| M55 | nfet_01v8, W 0.42 um, L 0.15 um, 4 units | upb | down_drain | vss |
| M56 | pfet_01v8_lvt, W 1 um, L 0.35 um, 4 units | dn | up_drain | vdd |
| M57 | pfet_01v8_lvt, W 1 um, L 0.35 um, 4 units | dnb | up_drain | vdd |

Drain and source are shorted, so a dummy never conducts. They sit on the real switches' source node, so each dummy's channel is at the bias of the switch it copies and follows the output voltage with it. The two dummies of each pair swing in opposite directions, so the charge that they put into up_drain and down_drain cancels to within the complement skew.

A shorted dummy stays in triode through the whole edge, while the switch it copies saturates as it turns off, so a dummy of the switch's full size is the heavier load. Design runs of the same circuit at tt and 0.85 V, with the dummies edited into the netlist and the detector as it was before its reset path was redrawn for layout:

| Dummies | rise | fall | upb fall | upb rise |
|---|---|---|---|---|
| none | 17.09 | 6.23 | 4.88 | 19.31 |
| five units, on the switches' source nodes | -4.62 | -0.20 | -0.90 | -4.20 |
| five units, nfet on vss and pfet on vdd | 6.03 | 0.53 | -0.07 | 6.65 |
| five units, on vmid | -23.67 | -12.25 | -13.02 | -22.34 |
| four nfet units, 0.8 um pfet units, on the source nodes | 0.01 | 0.77 | 0.20 | 0.67 |
| four units, on the source nodes (kept) | -0.03 | 0.85 | 0.26 | 0.57 |

Four whole units of each switch were kept, so that the layout repeats the switches' own devices.

## Figures after

`CORNER=c python3 bench/pump.py --skew` (`make pump-skew`), schematic, the same detector (ps):

| Corner | output | rise | fall | upb fall | upb rise |
|---|---|---|---|---|---|
| tt | 0.55 V | -0.60 | 0.59 | -0.07 | -0.22 |
| tt | 0.85 V | -0.02 | 0.68 | 0.23 | 0.26 |
| tt | 1.15 V | 2.62 | -0.05 | 0.28 | 2.84 |
| ss | 0.55 V | -0.57 | 0.79 | 0.22 | -0.28 |
| ss | 0.85 V | 0.35 | 0.70 | 0.53 | 0.39 |
| ss | 1.15 V | 3.94 | -0.28 | 0.43 | 3.33 |
| ff | 0.55 V | -0.60 | 0.46 | -0.24 | -0.22 |
| ff | 0.85 V | -0.24 | 0.53 | -0.01 | 0.22 |
| ff | 1.15 V | 1.69 | -0.10 | 0.16 | 2.27 |

From 0.55 to 0.85 V every skew is under 0.8 ps at every corner, and the bands kept by the band search lock between 0.78 and 0.88 V (Static phase error and reference spur). At the top of the window the rising edges still differed by up to 3.9 ps at ss, against 33.8 ps before.

The detector's output chain was then widened for its layout. With that detector the same command gives (ps):

| Corner | output | rise | fall | upb fall | upb rise |
|---|---|---|---|---|---|
| tt | 0.55 V | -0.65 | 0.62 | -0.33 | 0.36 |
| tt | 0.85 V | -0.43 | 0.68 | -0.24 | 0.59 |
| tt | 1.15 V | 0.60 | 0.55 | -0.26 | 1.49 |
| ss | 0.55 V | -0.66 | 0.76 | -0.25 | 0.34 |
| ss | 0.85 V | -0.30 | 0.75 | -0.16 | 0.65 |
| ss | 1.15 V | 1.14 | 0.50 | -0.24 | 1.91 |
| ff | 0.55 V | -0.60 | 0.53 | -0.39 | 0.36 |
| ff | 0.85 V | -0.43 | 0.60 | -0.29 | 0.57 |
| ff | 1.15 V | 0.33 | 0.57 | -0.28 | 1.29 |

Every skew is now under 2 ps over the whole window at every corner, the largest 1.91 ps at ss and 1.15 V. The pump bench measures the static phase error over the whole window with these switches.

The dummies add 8 nfet_01v8 and 8 pfet_01v8_lvt units (3.3 um² of gate) and load up_drain and down_drain with their junctions.

## With the detector of the design

The two detector versions above were revisions made for the detector's layout, which is not part of the design yet (signoff/pending, layout_pfd). With the detector of cells/pfd.sch as it stands (reset through the tap inverters, NOR and NAND, outputs 0.84 / 1.68 um) and the dummies, `make pump-skew` gives (ps):

| Corner | output | rise | fall | upb fall | upb rise |
|---|---|---|---|---|---|
| tt | 0.55 V | -0.58 | 0.48 | -0.08 | -0.14 |
| tt | 0.85 V | -0.03 | 0.85 | 0.26 | 0.57 |
| tt | 1.15 V | 2.69 | 0.79 | 0.27 | 3.50 |
| ss | 0.55 V | -0.58 | 0.79 | 0.19 | -0.18 |
| ss | 0.85 V | 0.31 | 1.09 | 0.50 | 0.90 |
| ss | 1.15 V | 4.00 | 0.93 | 0.41 | 4.87 |
| ff | 0.55 V | -0.62 | 0.30 | -0.24 | -0.17 |
| ff | 0.85 V | -0.23 | 0.58 | 0.02 | 0.46 |
| ff | 1.15 V | 1.86 | 0.63 | 0.16 | 2.72 |

From 0.55 to 0.85 V, where the bands lock (0.78 to 0.88 V), every skew is under 1.1 ps. At 1.15 V the rising edges still differ by up to 4.9 ps at ss, over the 2 ps aim, because this detector's small output inverters follow the up switches' channel charge, which grows with the output voltage. The wider output chain of the revised detector brings that to 1.9 ps. The static phase error over the whole window includes it.

