# Start-up stack current

With vr at 0.55 x vdd (0.99 V) and a single long pfet sensing fb, the start-up inverter drew 3.2 nA at tt and 9.8 nA at ss once the block was running, because the pfet saw 0.72 to 0.8 V of gate-source voltage. vr was raised to 0.6 x vdd (1.08 V at tt) and a second pfet of L 4 um added in series (M27). The start-up current is now 0.36 nA at tt, 1.5 nA at ss and 2.4 nA at ff, 105 C, 1.71 V.

`CORNER=ss python3 bench/bias.py` prints startup_na.
