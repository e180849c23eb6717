* pulse-swallow divider, N = 4B + A

.subckt divider clk b0 b1 b2 a0 a1 rst fb fb_logic vdd vss
xpre clk mc pclk vdd vss prescaler
xcount pclk b0 b1 b2 a0 a1 rst mc fb fb_logic vdd vss counters
cwp pclk vss 3f $ wire estimate
cwm mc vss 3f $ wire estimate
.ends divider
