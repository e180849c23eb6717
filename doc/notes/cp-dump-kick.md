# Dump node kicked by the switch edges

Without a capacitor on the buffer node, each locked pulse pair moved the node by 37 mV at tt. The gate charge of the dump switches and any skew between the up and down edges land on a node that has only junction and amplifier capacitance. The buffer loop, at about 20 MHz, could not correct it within the 300 ps pulse, so the idle drains left the output voltage and shared charge at turn-off.

A 1 pF cap_mim_m3_1 (C3) from the buffer node to vss cut the kick to 2.1 mV at tt. The buffer's step overshoot stays below 0.6 % at every corner run.

`python3 bench/pump_dc.py` prints buffer_glitch_mv.
