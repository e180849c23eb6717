# Closing the loop one block at a time

The loop was first closed with every block replaced by a behavioural stand-in from bench/standins.spice, and the blocks were then swapped for their transistor cells one at a time. Each step ran `SIGNOFF_DIR=build/run/swapK python3 bench/closed_loop.py --standin LIST --band 8 --vctrl 0.85 --stop 1.5e-6` at tt, with the feedback edge started about 0.95 ns late. The stand-in oscillator runs at 800 MHz at band 8 and 0.85 V with K_rel = 0.6 /V, and the stand-in divider divides by 16 only, so these steps skip the band search. Power in this table is that of the transistor blocks present only, without the lane loads.

| Step | Transistor blocks | Initial error (ps) | Settled error (ps) | Lock error, last 20 cycles (ps) | Count / sign errors | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 0 | none | 950 | 0.9 | 4.3 (2 us run) | 0 / 0 | 1.82 | 641 |
| 1 | loop_filter | 948 | -2.4 | 6.9 | 0 / 0 | 1.82 | 457 |
| 2 | + bias | 948 | 0.3 | 4.0 | 0 / 0 | 2.05 | 577 |
| 3 | + cp | 949 | 2.1 | 6.0 | 0 / 0 | 2.53 | 883 |

Step 0 showed that the bench's measurement and the probe run that places the reference work: the stand-in loop settled within 0.5 us, and the pump's charge had the right sign in every judged cycle. The kit's loop filter (step 1) settled as the ideal one did. The real bias (step 2) changed nothing in the loop, as expected, because the stand-in oscillator ignores its current. The transistor pump (step 3) left a settled offset of 2 ps, which comes from its 0.2 fC of net charge per locked cycle (bench/pump_dc.py).
