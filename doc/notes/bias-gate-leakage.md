# Leakage into the filtered ring gate

At ff, 105 C, 1.71 V the ring current settled at 1.05 mA while fast was high and then drifted to 0.976 mA after fast fell, so start_us was 11.9 us. The off-state pull-up on the filtered gate was a pfet from vdd with 1.2 V across its channel. Its leakage of roughly 20 nA through the 460 kohm filter resistor lifted the gate by about 8 mV, 7 % of the current. The pull-up (M22) now connects the filtered gate to the diode node pr, which M21 pulls to vdd when en is low. While running, M22 has no voltage across its channel and leaks nothing, and the leakage of M21 lands on the low-impedance diode node. The ring current is then 1.054 mA with fast high and low, and start_us is 0.77 us.

`CORNER=ff TEMP=105 VDD=1.71 python3 bench/bias.py`
