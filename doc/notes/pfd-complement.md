# pfd: upb late against up

In the first output stage upb fell 18 ps after up rose and rose 14 ps before up fell, and the two crossed 210 mV away from mid-swing at tt. The pass gate that stands in for an inverter in the complement path had a 0.42 um PMOS, so it passed a rising edge slowly and a falling edge fast.

The pass gate PMOS is now 0.84 um, the inverter that starts the other path has a 0.64 um NMOS, and a weak cross-coupled pair (0.42/0.42 um) ties each output to its complement. complement_skew_ps is 2.2 at tt, 10.7 at ss and 4.1 at ff, and the crossing lies within 108 mV of mid-swing at every corner.

    python3 bench/pfd.py
    CORNER=ss python3 bench/pfd.py
