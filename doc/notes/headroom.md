# Window edges against device headroom

`make headroom` sweeps the pump over the control window and measures the ring's V-to-I gain at the corners and crossings. The results below come from the schematics and were recorded from one run of that target.

## Pump

bench/pump_dc.py holds the pump output at each point of 0.55 to 1.15 V, with the bias's 10 uA from a bench source, and measures the up current alone and the down current alone.

| Corner | Up current (uA) | Down current (uA) | Largest mismatch (%) | Net charge of a locked cycle (fC) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 96.5 to 99.3 | 96.5 to 99.2 | 0.09 | -0.22 |
| ss, 1.71 V, 105 C | 95.3 to 97.7 | 95.3 to 97.6 | 0.11 | -0.14 |
| ff, 1.89 V, -40 C | 96.9 to 100.4 | 96.9 to 100.3 | 0.11 | -0.26 |
| ss, 1.71 V, -40 C | 95.5 to 97.0 | 95.5 to 97.0 | 0.03 | -0.31 |
| ff, 1.71 V, 105 C | 96.7 to 100.0 | 96.7 to 99.7 | 0.29 | -0.02 |

Every case holds the 5 % mismatch budget by a wide margin. The pump's en-low leakage is not part of this sweep. It reaches 365 nA at ff, 1.71 V, 105 C (doc/notes/cp-design.md), which matters only if vctrl must hold with the pump disabled and no preset.

## V-to-I and K_rel

bench/vtoi.py holds the ring's supply node at 1.35 V and sweeps vctrl. The amplifier keeps the forced node within 6 mV of vctrl and the current within 1.02 % of a straight line at every case, so neither input pair runs out of headroom at the window edges.

| Case | K_rel at 0.55 V | at 0.85 V | at 1.15 V (/V) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 0.88 | 0.62 | 0.48 |
| ss, 1.71 V, 105 C | 0.84 | 0.60 | 0.46 |
| ff, 1.89 V, -40 C | 0.90 | 0.64 | 0.49 |
| ss, 1.71 V, -40 C | 1.04 | 0.71 | 0.51 |

K_rel is not flat over the window, because the fixed current is 62 % of the total at 0.85 V and the V-to-I's zero sits at 0.45 V. Near 0.85 V, where the band search places lock, it stays within +-15 % of the 0.62 /V that the loop filter is sized for. At the window edges it moves from 0.74 to 1.68 times that value, which is outside the +-20 % the gain budget carries, so the loop's bandwidth and margin over the whole window remain to be shown by the model bench (pending).
