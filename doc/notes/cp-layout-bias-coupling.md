# pump layout: switch edges coupled into ib_cp

A layout with the switch gates next to the row and ib_cp on the next track but one gave a net charge of 2.39 fC at ff and 0.93 fC at ss in one locked cycle, against -0.34 and -0.23 fC on the schematic, and buffer_glitch_mv 6.4 against 2.3 (`SIGNOFF_NETLIST=build/signoff/cp/netlists/cp.spice SIGNOFF_DIR=<folder> CORNER=ff python3 bench/pump_dc.py`). At the pump's 100 uA, 2.4 fC is 24 ps of static phase offset.

dnb's track ran 1 um from ib_cp's along the whole switch group, 3.1 fF. Each full-swing edge of dnb kicked the sinks' mirror gate, and the sinks' current followed it for the gate's time constant. With only the capacitors between ib_cp and the four switch gates deleted from the extracted netlist, the net charge at ff fell to -0.63 fC and the glitch to 1.9 mV.

en now runs between the switch gates and ib_cp, with an empty track on either side. It is steady while the pump runs, so it screens without coupling anything in. ib_cp and pbias also keep an empty track on either side. The net charge is now -0.60 fC at ff and -0.42 fC at ss, within 0.3 fC of the schematic, and the glitch 1.9 mV.
