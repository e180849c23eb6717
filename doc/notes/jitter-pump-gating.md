# Pump noise gated by its pulse

The first budget scaled the pump's whole output current noise by its on-time fraction d (the reset pulse over the reference period, 1.16 % at tt). That holds for a white floor only. The pump's noise below a few MHz is mostly flicker noise of the bias and the pump's own mirrors, which changes little during a 245 ps pulse, so each pulse carries it whole and it reaches the filter as d^2 S(f), 86 times less than d S(f) at tt. The first estimate gave 1.69 ps for the pump at tt (`signoff sim signoff/pll.toml jitter --corner tt`, schematic), and its L(f) was the largest of all sources below 30 kHz.

The gated noise is now folded properly (model/noise_budget.py, gated_current): the density at every f + k fref is weighted by d^2 sinc^2(k d) and summed over the harmonics that the pump's .noise sweep covers, which now runs to 10 GHz. A white floor then ends near d W and slow noise near d^2 S(f). With the tt run's pump sweep the pump term falls from 1.69 ps to about 0.55 ps; the Results table of the random jitter estimate note holds the figures of the corrected bench.
