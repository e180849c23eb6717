# pfd: pe set at ff with fb 0.5 ns late

With a 17 um resistor in the window delay, pe read 1 in five of the settled cycles at ff with fb 0.5 ns late. The window, about 0.71 ns from the rising up edge at ff, is compared with the whole pump pulse, and that pulse carries the reset pulse as well as the phase error. At ff the pulse was 0.69 ns for a 0.5 ns error.

The resistor was lengthened to 28 um (0.35 um wide), which places the window between the 0.5 ns and 2 ns cases by about the same ratio at ff and ss. pe_threshold_ns, the smallest phase error that sets pe on a 0.1 ns a cycle ramp, is 0.7 at ff, 1.0 at tt and 1.4 at ss, and pe_errors is 0 at every corner.

    CORNER=ff python3 bench/pfd.py
