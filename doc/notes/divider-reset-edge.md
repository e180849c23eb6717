# Feedback edge while reset is high

The first tt run of the divider bench showed, at N = 12, a rising fb edge 2 ns into the transient while rst was still high (schematic, 1300 MHz). The counters must hold fb low in their start state.

The cause is that rst reaches the counters only through the flip-flop that retimes it to the counter clock. For the first one or two counter clock edges the counters run on from the state they started in, and fb was the plain output of a flip-flop fed by the terminal count.

The feedback flip-flop now takes the terminal count gated by the retimed reset, and the output driver is a NOR of that flip-flop and rst. fb is therefore low whenever rst is high, from the first instant and without a clock. Because the flip-flop already holds 0 when rst falls, the gate adds no edge at release.

`python3 bench/divider.py` counts rising fb edges before rst falls, over all five settings, as `reset_edges`. It was 1 before the change and is 0 after it.

The two inverters that now buffer the NOR into fb (divider-design.md, Output buffer) keep the gate's polarity, so the NOR's low output still holds fb low while rst is high. reset_edges is 0 at tt, ss and ff with the buffer (`signoff sim signoff/pll.toml divider --corner c`, schematic).
