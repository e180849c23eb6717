# Ring gate filter pole too high

The first cut used two res_high_po of W 0.35 um, L 100 um (about 200 kohm) on the gate of M25 and gave a pole of 74 kHz at tt, above the 50 kHz limit. The hand estimate had taken the full oxide capacitance of M25 (17 pF), but in saturation the gate shows 10.9 pF. Each resistor was lengthened to L 250 um (500 kohm in all), which gives 29.3 kHz at tt and 32.9 kHz at ff, the highest corner.

`CORNER=ff python3 bench/bias.py` prints filter_pole_khz, filter_r_kohm and filter_c_pf.
