# pfd: bench too slow

All eight cases in one deck with a 5 ps step limit ran for more than 9 minutes at tt. Every instance took the time steps of every other instance's edges, and the quiet parts of each cycle were stepped at the limit.

Each case now runs as its own deck, with a 50 ps step limit and trtol=1 reltol=1e-4. Against a 1 ps limit the pulse edges moved by less than 0.3 ps. The nine runs take about 2 minutes at tt.

    time python3 bench/pfd.py
