# Feedback divider

The divider is a 4/5 dual-modulus prescaler (cells/prescaler.sch), clocked by the tap inverter of phase 0, and pulse-swallow counters (cells/counters.sch), clocked by the prescaler output. Over one feedback period the program counter counts B prescaler cycles. The swallow counter holds mc high for A of them, so those cycles divide by 5 and N = 4B + A. Both cells are nfet_01v8 and pfet_01v8 at L = 0.15 um and contain no library cells.

## Prescaler

Three TSPC flip-flops are clocked by clk directly, with no buffer in the cell. Each flip-flop holds the output of its first stage at the rising clock edge, so a NAND in that stage costs no extra gate delay.

| Flip-flop | Holds at each rising edge |
|---|---|
| first | q1b = nand(q2b, q3b) |
| second | q2 = not q1b |
| modulus | q3b = nand(q2, mc) |

A loop inverter makes q2b from q2. With mc low, q3 stays low and the first two flip-flops form a two-bit Johnson counter that divides by 4. With mc high, q3 is set at the edge where q2 falls and holds q1 low for one more period, so the cycle divides by 5. out is q2b through two inverters and rises where q2 falls.

mc matters only at the clock edge where q2 falls, which is also the edge that makes out rise. The value of mc set after out edge k therefore decides the length of the cycle that starts at out edge k + 1, and it has almost four input periods to settle.

In each flip-flop the second stage has 1.3 um nfets, and the output stage has 0.42 um nfets with the clocked device next to vss. At the three corners q then dips to no less than 0.885 of vdd at the clock edges where it stays high (divider-prescaler-dip.md). The clock input is the gates of 10.1 um of devices.

## Counters

The counters use static master-slave flip-flops with transmission gates. Two inverters (1.68/0.84 um) buffer clk into ck and ckb.

| Part | Function |
|---|---|
| reset retiming | one flip-flop samples rst, its output is rs |
| program counter | three bits p, counting down. When p = 1 (tc) or rs is high, it loads B. |
| swallow counter | two bits s. It loads A with the program counter, counts down to 0 and stays there. |
| modulus control | mc = majority(s1, s0, not rs), so mc = (s != 0) in operation |
| feedback | a flip-flop on tc and not rs, then the output NOR of that flip-flop's inverse and rst |

In operation the program counter runs through B states, and A of them have s != 0. Because mc takes effect one prescaler cycle later, each feedback period contains exactly A cycles divided by 5, for any A up to B. fb rises at the prescaler edge where the program counter loads. It stays high for one prescaler cycle (4 or 5 input periods) and is low for the rest of the N periods.

While rs is high both counters hold their load state (p = B, s = A) and the feedback flip-flop is cleared. In that state the majority gives mc = (A = 3). For B = 3 and 4 with a legal A, that is the value mc has in the last state of a cycle, so the first feedback period after reset is exact as well. The NOR at the output keeps fb low whenever rst is high, also before the first clock edge (divider-reset-edge.md). rst is retimed on the counter clock, so it must stay high for at least three prescaler cycles, which is at most 15 input periods.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| prescaler | clk | in | ring clock from the tap inverter |
| prescaler | mc | in | high divides by 5, low by 4 |
| prescaler | out | out | divided clock to the counters, rising edge active |
| counters | clk | in | prescaler out |
| counters | b0, b1, b2 | in | B, 3 or 4 |
| counters | a0, a1 | in | A, 0 to 3, and 0 with B = 4 |
| counters | rst | in | high holds both counters in their load state and fb low |
| counters | mc | out | modulus control to the prescaler |
| counters | fb | out | one rising edge every N input periods, to the detector |
| both | vdd, vss | inout | supply |

The subcircuit port orders are `clk mc out vdd vss` and `clk b0 b1 b2 a0 a1 rst mc fb vdd vss`.

## Reset latency

The first fb rising edge comes N input periods after rst falls, plus a latency L. L is the wait for the first prescaler edge that retimes rst low, which is 0 to 4 input periods (0 to 5 with A = 3, since the prescaler divides by 5 during reset), plus a fixed delay from that input edge to fb of about 0.4 ns at tt. A design run at tt and 1300 MHz moved the fall of rst over six phases, 0.8 input periods apart. L was 0.43 to 2.89 ns for N = 16 and 13 and 0.58 to 3.81 ns for N = 15, and in every case the next fb period was exactly N. That run is a script in the design run folder, not a bench. The bench's latency_ns is the value at one phase (rst falling 6 ns plus 0.37 input periods into the run).

## Results

`CORNER=... [VDD=... TEMP=... RES=... CAP=...] python3 bench/divider.py` runs on the schematics. The clock comes from a 50 ohm source with 30 ps edges through the tap inverter (pfet 1.3 um, nfet 0.65 um). The bench loads clk with 5 fF, out with 10 fF and mc with 5 fF of estimated wire, and fb with 10 fF and an inverter. For each N from 12 to 16 it counts input periods between successive fb rising edges over the 3 feedback periods after the first (ring-bench-time.md). Power is that of the prescaler and counters supply, tap excluded, at 800 MHz with N = 16.

| Figure | tt | ss | ff | ss -40 C | ff 1.71 V 105 C | ss, res/cap low | ff, res/cap high |
|---|---|---|---|---|---|---|---|
| freq_mhz | 1300 | 1000 | 1900 | 1000 | 1900 | 1000 | 1900 |
| errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| reset_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| latency_ns | 1.910 | 4.226 | 2.188 | 1.279 | 1.730 | 4.226 | 2.188 |
| power_mw | 0.106 | 0.099 | 0.114 | 0.091 | 0.105 | 0.099 | 0.114 |
| fmax_mhz | 2925 | 2500 | not run | not run | not run | not run | not run |

fmax_mhz comes from `--fmax`. It steps the input from 1.25 to 3 times the test frequency and gives the last step at which N = 13 and 16 divide exactly. The next step failed at both corners (3250 MHz at tt, 2750 MHz at ss). `--prescaler` runs the prescaler alone from the tap, loaded by the counters' clock inverter.

| Figure | tt | ss | ff |
|---|---|---|---|
| prescaler_errors | 0 | 0 | 0 |
| prescaler_dip, fraction of vdd | 0.892 | 0.913 | 0.885 |

At 300 MHz at ff 1.71 V 105 C, where the TSPC nodes leak fastest among the runs, errors was 0 too (`CORNER=ff VDD=1.71 TEMP=105 python3 bench/divider.py --freq 300`).

Not run: mismatch samples, extracted layout, jitter, and fmax at ff and at the crossings.
