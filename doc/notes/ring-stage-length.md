# Ring stage pfets at minimum length

The first core had every stage device at 0.3 um, twice the minimum length. In a sweep of the bare core (W 8 um pfet, 4 um nfet, keepers at 0.35 of that, stand-in buffer on every node, ideal supply on the internal node, tt) the ring did not oscillate at 1.1 V, reached only 457 MHz at 1.3 V unloaded, and did not oscillate at 1.3 V with 60 fF added on each node. The pfet_01v8 threshold is close to 1 V, so a pfet at 0.3 um has little overdrive at the 1.3 to 1.45 V that the starved supply node may take before the current sources run out of headroom at 1.71 V.

The stage and keeper pfets were moved to 0.15 um, which more than doubles their current at 1.3 V. The stage nfets keep 0.3 um as nfet_01v8_lvt, which restores their speed without giving up the longer channel. The sweep was a design-time deck of the bare core, not kept in the project; the present figures come from `python3 bench/tuning.py`.
