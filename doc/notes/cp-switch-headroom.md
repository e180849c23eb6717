# Up switch drop at ss 105 C

The first up switches were pfet_01v8_lvt W 0.5 um, L 0.35 um, five in parallel, on a source of L 1 um. At ss 1.71 V 105 C with out at 1.15 V the switch dropped 0.36 V, so up_drain sat at 1.51 V and the source had 0.20 V against a vdsat of 0.35 V. Matching still held, but the replica source lost its gain. A loop-gain run with the amplifier's replica input opened gave 42 deg of phase margin and 5.6 dB of gain margin there, and a 20 mV step on out overshot the replica by 82 %.

The switch units were widened to W 1 um (replica switch likewise) and the source length cut to 0.5 um. The source now has 0.37 V against a vdsat of 0.24 V, and the replica overshoot is 0.4 %.

`CORNER=ss python3 bench/pump_dc.py` prints source_vsd_min_v and replica_overshoot_pct.
