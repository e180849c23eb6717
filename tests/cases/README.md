# Test inputs

| File | Contents | Source of the values |
|---|---|---|
| model_nominal.json | typical-corner parameters of the real-number models, in the format model/fit.py writes, for the logic bench and the model tests | see below |

model_nominal.json holds typical-corner values, not a fit:

| Keys | Value | Source |
|---|---|---|
| ring.frequency_hz at 0.55, 0.85 and 1.15 V | every band | the tuning bench at tt (`signoff sim signoff/pll.toml tuning --corner tt`, its tuning.csv), schematic |
| ring.frequency_hz at 0.45, 0.70, 1.00 and 1.25 V | every band | a quadratic through the three measured points of the band; it agrees with the bench's 0.80 and 0.90 V points of bands 0, 5, 10 and 15 within 0.05 % |
| ring.pole_hz | 82 MHz | control path's pole near the 800 MHz lock point at tt, ring control path note (bench/control_path.py) |
| ring.start_s | 0.93 ns | ring start-up after the bias wait, band 8, ring design note |
| bias | vmid 0.85 V, start 0.74 us, fast error 0.1 %, slow time constant 5.43 us | bias design note (start_us, the fast switch's step, the 29.3 kHz filter pole) |
| pump.up_a, pump.down_a | 100 uA and 99.911 uA | the nominal pump current, with the largest up and down mismatch at tt (0.089 %) from the pump design note |
| pump.tail_fraction | 0.02 | the pump's bound on the charge 5 to 20 ns after a pulse, not a measurement |
| pump.preset_ohm, pump.leak_a | 1.65 kohm, 0 | preset switch at tt and idle leakage below 0.03 nA, pump design note |
| pump.charge | charge per reference cycle against the pulse pair's width difference at 0.55, 0.85 and 1.15 V | model/pump_charge.py's run of bench/pump_charge.sp at tt (schematic, feedback rise 142.8 ps from the fit's divider run), with the detector's skew of -17.82 ps added to each offset, rounded to four or five figures |
| pfd | reset 254 ps, delay 150 ps, skew -17.82 ps, window 1.254 ns | reset pulse at tt and pe threshold (1.0 ns) plus the reset pulse, detector design note; the delay is an estimate; the skew (fb to dn less ref to up) from the fit's coarse detector run at tt |
| divider.latency_s | 0.4 ns | fixed delay from the prescaler's input edge to fb at tt, divider design note |
| filter | C1 3.34 pF, C2 55.8 pF, C3 0.727 pF, R2 3.99 kohm, R3 16.53 kohm, port 19.4 fF | cells/loop_filter.sch; the ring's control port at tt from the model fit note |
