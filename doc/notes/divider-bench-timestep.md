# Divider bench stopped on a time step

The ss run of `python3 bench/divider.py` once stopped in the N = 15 transient with "Timestep too small, trouble with node va1#branch". The modulus settings b and a were ideal voltage sources tied straight to the counters' pass gates, so each setting's source current was set only by diffusion capacitance switching through those gates.

Each setting source now drives its pin through 50 ohm, as every other bench source does. The same ss run then completes, and so do the runs at every other corner and crossing listed in divider-design.md.

`CORNER=ss python3 bench/divider.py` (schematic) prints `errors = 0`.
