# pfd: reset pulse too long

The first reset path, a NOR of the two taps, three inverters and a NAND with en, gave a 346 ps reset pulse at tt, which would have passed 400 ps at ss. The chain was cut to one inverter and the taps and the chain inverter were widened to 0.84/1.68 um. The pulse is now 254 ps at tt, 327 ps at ss and 201 ps at ff with aligned inputs, and reset_min_ps to reset_max_ps spans 193 to 338 ps over the three corners and the crossings.

The pulse is about 10 ps longer with aligned inputs than with an offset, because the series PMOS of the NOR then turn on together.

    CORNER=ss python3 bench/pfd.py
    CORNER=ff python3 bench/pfd.py
