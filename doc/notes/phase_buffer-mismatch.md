# Phase buffer delay mismatch

A first stage of pfet 1.3 um and nfet 0.65 um (L = 0.15 um) gave a rising-edge delay sigma of 5.9 ps at tt, 7.4 ps at ss and 4.5 ps at ff in 60 samples with the kit's mismatch models, against about 1.5 ps wanted. An earlier sizing, with a larger second stage, gave 8.4 ps at tt.

The cause is the first stage's nfet. Its threshold sigma in the kit's model is 3.356 mV um / sqrt(W L) times a small-device factor of 3.0 at 0.65/0.15, so 32 mV. The input rises only to about 1.3 V, which leaves the nfet about 0.5 V of overdrive, and it pulls the first node down mostly after the input edge has ended, so its threshold error turns directly into delay.

The first stage is now pfet 2.6 um and nfet 3.0 um, where the nfet's threshold sigma is 8.3 mV. The later stages were widened to lower their own share of the spread, and rebalanced for duty and edges.

| stage | pfet W (um) | nfet W (um) |
|---|---|---|
| first | 2.6 | 3.0 |
| second | 4.5 | 2.6 |
| third | 10 | 5.5 |
| out | 22 | 7.5 |
| tap (from third) | 1.3 | 0.65 |

Every device has L = 0.15 um. A longer first nfet was not used, because for the same gate area it loses drive and lowers the threshold sigma only slightly. The input capacitance rose from 2.7 fF to 7.9 fF at tt.

Results from the schematic, 60 samples (seeds 1, 2 and 3, 20 copies each) for the sigmas:

| corner | delay rise (ps) | delay fall (ps) | duty (%) | edge rise (ps) | edge fall (ps) | power (mW) | input (fF) | sigma rise (ps) | sigma fall (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 193 | 196 | 50.4 | 65 | 61 | 0.72 | 7.9 | 1.24 | 0.94 |
| ss | 227 | 243 | 51.4 | 75 | 78 | 0.66 | 7.8 | 1.44 | 1.19 |
| ff | 161 | 154 | 49.6 | 56 | 45 | 0.78 | 8.0 | 1.05 | 0.74 |

The figures come from `CORNER=tt python3 bench/phase_buffer.py` and `CORNER=tt python3 bench/phase_buffer.py --mismatch`, with ss and ff in place of tt. Eight buffers with lane loads draw 5.7 mW at tt.

The falling edge at ff (45 ps) is below the 50 ps floor. The fall time spreads by a factor of 1.7 between ss and ff, more than the 1.6 that the window allows, so the out nfet is sized to keep ss below 80 ps. The original sizing was also fast at ff (46 ps).
