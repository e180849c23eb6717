# Detector and pump gain near lock

With the switch-gate dummies M54 to M57 on the switches' own source nodes (down_drain and up_drain), the charge that the detector and pump deliver in a reference cycle rose about twice as fast with the feedback offset within about 60 ps of the zero-charge offset as further out. The model bench fits that curve, so the loop's gain near lock rose with it, and at ss the bandwidth reached 4.03 MHz (limit 3) and the phase margin fell to 29.9 deg (limit 42).

## Seen

The charge deck (bench/pump_charge.sp, through model/pump_charge.measure_levels) at ss and 0.85 V, the feedback with a 153 ps rise, schematic. Each figure is the slope of the charge against the offset between adjacent swept offsets (uA), from -300 ps to +150 ps about the coarse zero; the cells are swapped in one at a time.

| Detector | Pump | Far from lock | Within 50 ps of lock |
|---|---|---|---|
| before the repairs | before the repairs | 79 to 81 | 78 to 82 |
| widened output chain and reset path | before the repairs | 79 to 81 | 82 to 85 |
| before the repairs | gate dummies on up_drain and down_drain, equal switches, larger units | 70 to 110 | 147 to 163 |
| widened | the same | 73 to 86 | 135 to 151 |
| widened | the same without the dummies | 80 to 83 | 84 to 89 |
| widened | dummies on the buffer node | 80 to 84 | 86 to 90 |
| widened | dummies on the replica's source nodes | 81 to 85 | 87 to 92 |
| widened | dummies on the replica's source nodes, sinks of W 3.5 um (kept) | 69 to 72 | 75 to 80 |

`signoff sim signoff/pll.toml model --corner ss` on the same trees gave a bandwidth of 2.71 to 4.03 MHz and a phase margin of 29.9 to 40.2 deg with the dummies on the switches' source nodes, 1.92 to 2.80 MHz and 40.9 to 46.4 deg with them on the replica's source nodes at 100 uA, and 1.76 to 2.57 MHz and 42.7 to 47.3 deg at 91 uA (the diode M1 widened to 4.4 um in that run).

## Cause

A shorted nfet dummy on up or upb puts its channel charge into down_drain at every edge of the up pulse, and a pfet dummy on dn or dnb into up_drain. up and upb cross 6 to 19 ps apart, so each edge leaves a short charge pulse on the other side's source node. Near lock the up and dn pulses overlap, and how much of that charge the conducting switch passes into out depends on where the other side's edges fall in its pulse, so the charge changes with the offset on top of the pump current. Away from lock the pulses no longer overlap and the slope returns to the current.

## Fix

The dummies keep their gates and sizes, but their shorted drain and source sit on the replica's source nodes, replica_down (nfet dummies) and replica_up (pfet dummies). Those nodes hold the same bias as down_drain and up_drain, so the dummies load the detector's outputs as the switches do, and their charge has no path into out: the replica branch only feeds the matching amplifier, which is far slower than an edge. The pfet dummies were set for the skew (M56 0.95 um and M57 1.05 um wide). The slope near lock is still 8 to 10 % above the current, from the equal switches and the widened detector, so the sinks are W 3.5 um against the diode's 4 um, and the pump current is 87.5 uA (8.75 x ib_cp). That keeps the loop's gain near lock where it was before the repairs.
