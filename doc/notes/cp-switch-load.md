# Switch gate load on the detector's outputs

Each of up, upb, dn and dnb drives one set of up switch gates and one set of down switch gates, through the gate dummies M54 to M57 of cells/cp.sch, whose channels sit on the replica's source nodes, and the detector's output chain is widened to that load (In the design, below). The sections before it record how the skew was found and the dummies sized, with the switches and the detector as they were then.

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

From 0.55 to 0.85 V every skew is under 0.8 ps at every corner, and the bands kept by the band search lock between 0.78 and 0.89 V (Static phase error and reference spur). At the top of the window the rising edges still differed by up to 3.9 ps at ss, against 33.8 ps before.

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


## In the design

The down switches now have the up switches' gate (Pump matching and the static phase error with mismatch), so each set of dummies copies a switch of W 1 um, L 0.35 um. The dummies' shorted drain and source sit on the replica's source nodes, which hold the bias of the switches' source nodes but carry no charge into out (Detector and pump gain near lock).

| Device | Type and size | Gate | Drain, source | Body |
|---|---|---|---|---|
| M54 | nfet_01v8, W 1 um, L 0.35 um, 5 units | up | replica_down | vss |
| M55 | nfet_01v8, W 1 um, L 0.35 um, 5 units | upb | replica_down | vss |
| M56 | pfet_01v8_lvt, W 0.95 um, L 0.35 um, 5 units | dn | replica_up | vdd |
| M57 | pfet_01v8_lvt, W 1.05 um, L 0.35 um, 5 units | dnb | replica_up | vdd |

The detector's output inverters have three units and the rest of its output chain two (Phase-frequency detector, Sizes that set the timing). Design runs of `CORNER=c python3 bench/pump.py --skew` on the way there, schematic, the largest skew of the twelve at each corner (ps):

| Dummies | Detector output chain | tt | ss | ff |
|---|---|---|---|---|
| 4 nfet and 4 pfet units of the switches, on up_drain and down_drain | as before | -4.71 | -5.65 | -4.10 |
| 5 and 5, the same nodes | as before | -3.37 | -3.78 | -2.94 |
| 5 and 5, the same nodes | two units | -2.02 | -2.33 | -1.79 |
| 5 and 5, the same nodes | two units, output inverters three | -1.88 | -2.17 | -1.65 |
| 5 nfet and 4 pfet, the same nodes | two units, output inverters three | 2.12 | 2.59 | 1.91 |
| 5 nfet and 5 pfet of W 0.9 um, the same nodes | two units, output inverters three, reset path widened | 1.05 | 1.48 | 0.89 |
| none | the same | -10.08 | -12.21 | -8.54 |
| as the row before last, on the buffer node | the same | 4.05 | not run | not run |
| as the row before last, on vss and vdd | the same | -4.23 | not run | not run |
| as the row before last, on the replica's source nodes | the same | 2.16 | 3.00 | 1.23 |
| pfet dummies of W 1 um, the replica's source nodes | the same | -2.08 | -2.12 | -2.13 |
| M56 W 0.95 um, M57 W 1.05 um, the replica's source nodes (kept) | the same | -1.60 | -1.76 | -1.78 |

With every dummy a full copy on the switches' source nodes, up and upb still rose 2 to 4 ps early against dn and dnb, mostly on the rising edges, and the first pfet dummy unit moved the skew by about 2.6 ps. A shorted dummy stays in triode through the whole edge, so pfet dummies narrower than the switches stand in for them there. With equal switches and no dummies the nfet and pfet gates still differ by up to 12 ps, because their channels sit at different biases as the output moves. On the replica's source nodes M57 sets the two complement columns and M56 the other two, so they were sized apart.

`CORNER=c python3 bench/pump.py --skew` (`make pump-skew`), schematic, the committed detector and pump (ps):

| Corner | output | rise | fall | upb fall | upb rise |
|---|---|---|---|---|---|
| tt | 0.55 V | -1.36 | -0.02 | -1.17 | -0.41 |
| tt | 0.85 V | -1.60 | 0.11 | -0.84 | -0.68 |
| tt | 1.15 V | 0.41 | -0.56 | -1.36 | 0.88 |
| ss | 0.55 V | -1.51 | 0.27 | -1.15 | -0.52 |
| ss | 0.85 V | -1.27 | 0.30 | -0.87 | -0.43 |
| ss | 1.15 V | 0.86 | -0.79 | -1.76 | 1.50 |
| ff | 0.55 V | -1.14 | -0.28 | -1.21 | -0.23 |
| ff | 0.85 V | -1.78 | 0.03 | -0.86 | -0.81 |
| ff | 1.15 V | -0.31 | -0.32 | -1.04 | 0.04 |

Every skew is within 1.78 ps over the whole window at every corner. The run takes 19 to 24 s of CPU a corner.

With the dummies on the switches' source nodes the complement edges (up against upb, dn against dnb, read from the same deck in design runs) agreed between the two sides within 1.5 ps. up rises 6 to 15 ps before upb falls and falls 5 to 19 ps after upb rises at tt and ss, and dn and dnb do the same, so both sides break before they make by the same time. With the pump and detector as they were, up against upb reached 24 ps at ff and 1.15 V while dn against dnb stayed within 12 ps.
