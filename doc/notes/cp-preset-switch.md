# Preset switch too weak at ss -40 C

At vmid both devices of the first transmission gate (W 1 um each) conduct poorly, because 0.85 V is close to the threshold of either type at 1.71 V. The gate measured 23.9 kohm at ss 1.71 V -40 C. With the loop filter's 70 pF behind R2 that is a time constant of about 1.9 us, so a vctrl far from vmid would not settle within the 1 us that a band-search trial waits.

Both devices were widened to 4 um. The PMOS is pfet_01v8_lvt, which still conducts at vmid. The gate now measures 5.4 kohm at ss -40 C and 1.65 kohm at tt.

`CORNER=ss TEMP=-40 python3 bench/pump_dc.py` prints preset_max_kohm.
