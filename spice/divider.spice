* pulse-swallow divider, N = 4B + A

.subckt divider clk b0 b1 b2 a0 a1 rst fb vdd vss
xpre clk mc pclk vdd vss prescaler
xcount pclk b0 b1 b2 a0 a1 rst mc fb vdd vss counters
cwp pclk vss 3f $ wire estimate
cwm mc vss 3f $ wire estimate
.ends divider
