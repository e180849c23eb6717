# Closed-loop run time and the two runs

The full transistor loop (bias, detector, pump, filter, ring, eight phase buffers with their lane loads, prescaler and counters, about 700 devices) was timed first over 200 ns at tt. The deck in build/run/time200/loop.sp, made by `python3 bench/closed_loop.py --mode whole --band 10 --vctrl 0.90 --stop 2e-7`, took 357 s of CPU on one thread (`time ngspice -b loop.sp`: 5 min 57 s user). The simulator averaged about 20 ps a step, against the 25 ps limit.

Settling from the 1 ns start takes about 0.5 us in the model and in the fitted run, and the lock error is judged over the last 20 reference cycles, so the settling run lasts 2.5 us. On transistors alone that is 12.5 times the timed run, about 74 minutes a corner, well over the 25 minutes allowed. The loop bench therefore uses the two runs of the specification at every corner (`--mode split`, the default):

- The settling run keeps the bias, detector, pump and loop filter as transistors and replaces the oscillator and the divider by models fitted at that corner. The oscillator model is the straight line through the transistor oscillator's frequency at 0.1 V either side of the preset control voltage, in the chosen band, with the ring's port capacitance. The divider model divides that phase by 16. It gives lock_error_ps, the settled offset and the settling time.
- Ten reference cycles on transistors alone start in lock, at the preset control voltage, with the feedback edge 50 ps later than the settled offset of the first run. They give count_errors, sign_errors and power_mw.

The whole transistor run stays available as `--mode whole` for runs outside CI.
