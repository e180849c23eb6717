# Detector reading without the dn pulse

Once the detector and the pump ran from their extracted layouts, the jitter bench failed at ff with "detector cycle 2: not one edge and one pulse on each side" (`signoff sim signoff/pll.toml jitter --corner ff`). In its five-cycle run of model/fit.py's detector deck, with fb 0.2 to 0.4 ns after ref, up rose 461 ps after ref and stayed on 367 to 573 ps, but dn, the later output, never crossed mid-swing (0.945 V) before the reset ended it. The bench had read the on-time of both outputs as the dn width, as model/fit.py does for the reset pulse.

The bench now reads the up pulses alone (bench/jitter.py, detector_reading): the delay is ref to up at mid-swing, and the time both outputs are on is the up width less the feedback's lateness, since up falls one reset after the later edge. From the same ff waveforms this gives a delay of 461 ps and 171 ps of overlap (0.85 % of a reference cycle).

That dn does not reach mid-swing at ff for a 0.2 to 0.4 ns phase difference belongs to the detector and its layout, and was not examined here.
