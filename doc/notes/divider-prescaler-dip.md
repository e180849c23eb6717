# Prescaler output dip at the clock edge

In the first sizing of the prescaler's TSPC flip-flops, q2 of the second flip-flop dipped to 0.68 of vdd at ff and 0.70 at tt at every clock edge where it stays high (schematic, 1300 MHz from the tap, measured by a design-run script with the same method as the bench's prescaler_dip). The division was still exact, but q2 feeds the loop inverter and the output buffer, so a deeper dip would have become a false counter clock.

The cause is the output stage. At the rising clock edge its two nfets conduct together until y, precharged high while the clock was low, has been pulled down by the second stage. With the clocked nfet next to the output, q also shared its charge with the stack's inner node. The output stage had 0.65 um nfets and the second stage 1.0 um nfets.

The output stage now has 0.42 um nfets with the clocked device next to vss, and the second stage 1.3 um nfets, so y falls before the output stack pulls q down. The dip is now 0.892 of vdd at tt, 0.913 at ss and 0.885 at ff, each at its corner's test frequency. The prescaler alone still divides correctly at 3 GHz at ss in a design run, so neither change costs speed that matters.

`python3 bench/divider.py --prescaler` (schematic, tt, 1300 MHz) prints `prescaler_dip = 0.892`, and with CORNER=ss or ff the values above.
