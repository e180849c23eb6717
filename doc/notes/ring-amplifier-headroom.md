# V-to-I amplifier headroom at the top of the window

The first V-to-I amplifier was two five-transistor stages, an nfet pair with a pfet_01v8 mirror and a pfet pair with an nfet mirror, whose outputs were tied at the gate node g of the pass device. A DC sweep with the ring supply node held at 1.35 V (tt) showed the forced node x leaving vctrl above 0.95 V: x was 1.01 V at vctrl 1.0 V and 1.26 V at 1.15 V, so the control current rose faster than the resistor law at the top of the window.

Two things were wrong. The nfet pair's drains sat at a regular pfet diode, about 1.0 V below vdd, and g sat at vdd minus the pass device's gate voltage, about 0.55 V. Both were below the pair's common source (about 0.7 V at vctrl 1.15 V), so the pair left saturation. The regular pfet pair, with a threshold near 1 V, was already off above about 0.5 V, so nothing held the loop there.

The amplifier was rebuilt as two symmetric sections with lvt input pairs. Each pair works into two diodes, and mirrors carry its two currents to g, so the pair's drains no longer depend on g. The pfet_01v8_lvt pair carries the bottom of the window and the nfet_01v8_lvt pair the top, and they overlap in the middle. x now follows vctrl within 6 mV from 0.55 to 1.15 V at the four corners run (`python3 bench/vtoi.py`, figure x_error_mv_max).
