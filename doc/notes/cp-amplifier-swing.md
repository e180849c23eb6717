# Matching amplifier output stuck at the window bottom

The first matching amplifier was two five-transistor stages in parallel, an NMOS pair on a PMOS mirror and a PMOS pair on an NMOS mirror, with both outputs tied to up_gate. At ff 1.71 V 105 C with out at 0.55 V the source needs up_gate near 1.14 V, but the output device of the PMOS pair sat in triode (1.7 mV across it), because its drain was up_gate and its gate only 0.55 V. Its mirror kept sinking the full tail current and held up_gate at 1.12 V. The replica settled 0.30 V above out, and the mismatch reached 4.8 % at 0.55 V.

Each input drain now ends on a diode, and the four currents are folded onto one PMOS and one NMOS mirror at the output, so no input device has its drain on up_gate. The buffer amplifier was changed the same way. The mismatch at this corner is now 0.29 % over the window.

`CORNER=ff VDD=1.71 TEMP=105 python3 bench/pump_dc.py` prints mismatch_max_pct and writes the sweep to pump_dc.csv.
