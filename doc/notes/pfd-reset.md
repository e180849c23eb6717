# pfd: reset pulse too long

The first reset path, a NOR of the two taps, three inverters and a NAND with en, gave a 346 ps reset pulse at tt, which would have passed 400 ps at ss. The chain was cut to one inverter and the taps and the chain inverter were widened to 0.84/1.68 um. The pulse is now 254 ps at tt, 327 ps at ss and 201 ps at ff with aligned inputs, and reset_min_ps to reset_max_ps spans 193 to 338 ps over the three corners and the crossings.

The pulse is about 10 ps longer with aligned inputs than with an offset, because the series PMOS of the NOR then turn on together.

    CORNER=ss python3 bench/pfd.py
    CORNER=ff python3 bench/pfd.py

## Reset path widened with the pump's matching

A shorter reset pulse shrinks the share of the static phase error that the pump's current mismatch gives (Pump matching and the static phase error with mismatch). The detector's output chain was widened for the pump's switch gates and their dummies (Switch gate load on the detector's outputs), which loads the flip-flop outputs and lengthened the pulse to 267, 340 and 213 ps at tt, ss and ff. The taps, the NOR, the chain inverter and the NAND now have two units each. `CORNER=c python3 bench/pfd.py`, schematic:

| Reset path | Pulse, tt / ss / ff (ps) | reset_min_ps at ff | gain_error_pct, tt / ss / ff |
|---|---|---|---|
| one unit, output chain as it was | 254 / 327 / 201 | 193 | 0.45 / 0.67 / 0.30 |
| one unit, output chain widened | 267 / 340 / 213 | 205 | 0.68 / 1.19 / 0.52 |
| NOR, inverter and NAND two units, taps and isolating inverter one | 235 / 296 / 189 | 178 | 3.50 / 5.72 / 2.32 |
| as above, with the output latch's set path two units | 262 / 331 / 212 | 202 | 1.87 / 3.46 / 1.11 |
| taps, NOR, inverter and NAND two units (kept) | 230 / 296 / 180 | 171 | 1.41 / 2.04 / 1.17 |

The shortest pulse, 171 ps at ff with fb offset, stays 21 ps above the 150 ps of the overlap row, and an extracted layout only lengthens the path. A shorter reset catches the later flip-flop's output before its full swing (pfd: up minus dn larger than the offset), so the gain error rises to 1.2 to 2.0 %. That is a gain change of the detector near lock of under 2 %, against a loop gain spread budget of 0.65 to 1.45, and the pump bench measures the detector and pump's charge directly.
