# K_rel and the share of the fixed current

With a fixed current of 1.0 mA and a V-to-I of 1.19 mA/V that carried about 32 % of the ring current at 0.85 V (offset voltage 0.45 V), K_rel at 0.85 V was 0.48 to 0.50 /V at tt, short of 0.6 /V.

The cause is that the ring frequency does not follow the current in proportion. The internal supply node rises with the current, and the stage swing with it, so the frequency goes as the current to the power 0.6 to 0.65 in this ring. K_rel is that exponent times (dI/dvctrl)/I, so (dI/dvctrl)/I must be about 1 /V. With 70 % of the current fixed, the control current would have to fall to zero at 0.55 V to give that slope, which leaves no linear range at the bottom of the window.

The control gain was raised to about 1.5 mA/V (RVI 6.7 kohm, ROFF 20 kohm to vdd, output mirror 8:1) with the same 1.0 mA fixed current. The fixed share is now 62 % at 0.85 V, and the control current is still about 150 uA at 0.55 V. K_rel at 0.85 V is 0.607 to 0.646 /V over the bands at tt (`python3 bench/tuning.py`).
