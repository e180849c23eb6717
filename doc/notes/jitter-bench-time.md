# Jitter bench CPU time

The first complete version of the jitter bench took 353 s of CPU at tt, 355 s at ss and 506 s at ff (`signoff sim signoff/pll.toml jitter --corner c`), against an aim of 400 s a corner, which matters because the planted fault of the ring mirror's filter reruns the bench at every corner. By the run folders' times the ff run spent about 160 s finding the band (all 16 bands at vmid in one ring run, 5.5 periods each at the fast corner's short step), 185 s in the kicked ring (28 kicks), 105 s in the control-path step, 40 s in the detector run of the model fit (22 reference cycles) and 50 s in the ring's .noise.

The band is now found in two shorter ring runs: bands 0, 5, 10 and 15 first, then only the bands between the highest of them at or below 800 MHz and the next (bench/jitter.py, bracket and choose_band, which keep model/fit.py's choice of the nearer of the two bands around the target). The kicked ring takes 24 kicks, the detector runs five reference cycles of model/fit.py's own deck (two to settle, three read), and the .noise sweeps take 8 points a decade. The ff run then took 383 s of CPU with rj_ps 5.607 ps against 5.604 ps before (schematic, estimate), on a machine running eight or more simulations at once. At ss, after the phase buffers' tap loads changed, band 10 ran slower than model/fit.py's period guess and the coarse run failed with "2 edges after 4.33079e-08 s, fewer than 3". The coarse slots now take 1.3 times the guess, and the fine slots 1.15 times the period interpolated between the coarse bands around them (fine_periods). The bench as it stands (with those slots, the .nodeset start of the ring start point note, the pump sweep to 10 GHz) took 234 s at tt, 235 s at ss and 285 s at ff.
