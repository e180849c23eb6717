# pfd: up minus dn larger than the offset

With fb 200 ps late, the mean up width less the mean dn width was 205.9 ps, and 202 to 215 ps in earlier sizings, a gain error of 2.7 to 7.8 %. Sweeping the offset from 10 ps to 1 ns showed a fixed 5 to 6 ps step above about 50 ps, so the detector was not linear near lock.

The cause was the flip-flop output node. Its pull-up was two 1.26 um PMOS in series, and it drove the latch inverter, the reset tap and the whole output stage through the pass gate, about 10 fF. It took 180 ps from the set node to mid-swing and was still rising when the reset came for the later flip-flop, so that output fell from below the supply and its pulse came out short.

The pull-up was widened to 2.52 um, the reset pull-down to 1.26 um, and an inverter (0.84/1.68 um) now isolates the output stage, so the node carries three inverters. The step went away and gain_error_pct is 0.45 at tt, 0.67 at ss and 0.30 at ff.

    python3 bench/pfd.py
    CORNER=ss python3 bench/pfd.py
