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
| feedback | a flip-flop on tc and not rs, then the output NOR of that flip-flop's inverse and rst, buffered by two inverters into fb and by two others into fb_logic |

In operation the program counter runs through B states, and A of them have s != 0. Because mc takes effect one prescaler cycle later, each feedback period contains exactly A cycles divided by 5, for any A up to B. fb rises at the prescaler edge where the program counter loads. It stays high for one prescaler cycle (4 or 5 input periods) and is low for the rest of the N periods.

While rs is high both counters hold their load state (p = B, s = A) and the feedback flip-flop is cleared. In that state the majority gives mc = (A = 3). For B = 3 and 4 with a legal A, that is the value mc has in the last state of a cycle, so the first feedback period after reset is exact as well. The NOR at the output keeps fb low whenever rst is high, also before the first clock edge (divider-reset-edge.md). rst is retimed on the counter clock, so it must stay high for at least three prescaler cycles, which is at most 15 input periods.

## Output buffer

The NOR drives fb through two inverters, the first 1.26/0.84 um and the second 4.0/2.0 um (pfet/nfet). The detector takes the reference from a 50 ohm source with a 100 ps linear edge, 60 ps from 20 to 80 %, and its flip-flops switch away from mid-swing, so a feedback edge slower than that settles the loop with fb early (cp-spur-phase-error.md, Feedback edge and the loop's offset). fb must therefore rise in no more than 60 ps at every corner, into the detector's input and the core's 10 fF of wire.

The load is about 18 fF: the detector's fb input (2.1 um of pfet and 1.68 um of nfet gate, about 6 fF), the wire, and about 2 fF of the driver's own drains. The NOR alone drove it through two 2 um pfets in series, which conduct about as a single 1 um pfet, and rose in 153 ps at tt. A single 4 um pfet has four times that width, and with its larger drain the edge becomes about 153 x 1/4 x 20/18 = 42 ps at tt, if its input is sharp. That input is the first inverter's 0.84 um nfet discharging the second inverter's 6 um of gate (about 10 fF, 12 fF with its drains). An nfet carries about 2.5 times the current of a pfet of its width, so that edge is about 153 x 1/2.1 x 12/18 = 49 ps, fast enough not to slow the output much. The currents fall by about a fifth at ss, so fb rises in about 50 ps there, under the reference's 60 ps. The NOR itself drives only the first inverter (about 3.5 fF) and the flip-flop's output keeps its load, so the counters' internal timing does not change. The two inverters add their delay to the latency, less what the NOR gains on its lighter load.

The NOR also drives fb_logic, the logic's feedback clock, through two inverters of its own (0.42/0.42 um, then 4.0/2.0 um), so the logic's clock root and its route never load fb. That branch adds 0.84 um of gate to the NOR's load, which slows fb by under 0.5 ps and delays it by 6 to 11 ps, and fb_logic rises in 124 ps at tt into the clock root and 50 fF of route (divider-fb-logic.md).

Design runs of the counters alone, clocked at 200 MHz through an inverter from a source with 60 ps edges, with the detector's input and the wire on fb (schematic, a script in the design run folder), gave these rises of fb from 20 to 80 % (ps):

| Second inverter, NOR | tt | ss | ff |
|---|---|---|---|
| 4.0/2.0 um, NOR as drawn (kept) | 41.2 | 50.1 | 34.9 |
| 3.5/1.75 um, NOR as drawn | | | 38.3 |
| 3.0/1.5 um, NOR as drawn | 51.1 | 60.2 | |
| 2.5/1.26 um, NOR as drawn | 58.6 | | |
| 3.0/1.5 um, NOR pfets 1.26 um and nfets 0.42 um | 50.9 | | |

The 3.0/1.5 um inverter met the reference's edge at ss only just, so the 4.0/2.0 um inverter is kept. The smaller NOR gave the same edge with fb 4 ps later from the clock at tt, so the NOR stays as it was.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| fb 20 to 80 % rise, NOR alone (ps) | 153.4 | 183.0 | 131.5 | loop bench, feedback_rise_ps (loop-sign.md) |
| fb 20 to 80 % rise, NOR and buffer (ps) | 44.45 | 54.86 | 40.56 | pump bench, feedback_fb_rise_ps |
| the same with the fb_logic branch, loaded (ps) | 45.62 | 53.73 | 39.64 | pump bench, feedback_fb_rise_ps |
| fb_logic 20 to 80 % rise, loaded (ps) | 123.73 | 144.73 | 105.26 | pump bench, feedback_logic_rise_ps |
| drive into the stage, 20 to 80 % fall (ps) | 105.71 | 150.94 | 83.33 | pump bench, feedback_drive_fall_ps |
| drive fall to fb rise at mid-swing (ps) | 177.23 | 225.60 | 140.70 | pump bench, feedback_stage_delay_ps |
| latency_ns, NOR alone | 1.650 | 3.338 | 0.882 | divider bench at the frequency below |
| latency_ns, NOR and buffer | 1.675 | 3.381 | 2.708 | divider bench |
| latency_ns, with the fb_logic branch, loaded | 1.685 | 3.393 | 2.716 | divider bench |
| power_mw, NOR alone | 0.1059 | 0.0986 | 0.1137 | divider bench |
| power_mw, NOR and buffer | 0.1084 | 0.1010 | 0.1167 | divider bench |
| power_mw, with the fb_logic branch, loaded | 0.1190 | 0.1107 | 0.1288 | divider bench |
| freq_mhz of the divider bench | 1350.0 | 1107.8 | 1652.6 | |

The pump bench's figures come from `signoff sim signoff/pll.toml pump --corner c -j 1`, which runs the counters alone from the prescaler's output inverter at 200 MHz with the detector's input and the wire on fb (Static phase error and reference spur). The divider bench's come from `signoff sim signoff/pll.toml divider --corner c` with the buffer, and from `DIVIDER_MHZ=f CORNER=c python3 bench/divider.py` on the cells before it, at the same frequency. Every figure is from the schematic. errors and reset_edges are 0 at every corner with the buffer. The buffer lengthens the latency by 25 ps at tt and 43 ps at ss. At ff the bench's latency moved by three whole input periods. That is the prescaler's phase at the release, which decides the input edge at which the release is taken, and not a delay: from the last input clock edge to fb the ff run gives 512.0 ps against 501.7 ps, so the buffer adds 10 ps there. The cause of the other phase was not looked into. The power rises by 2 to 3 %.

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
| counters | fb | out | one rising edge every N input periods, to the detector alone |
| counters | fb_logic | out | the same edge from a buffer of its own, to the logic's clock root |
| both | vdd, vss | inout | supply |

The subcircuit port orders are `clk mc out vdd vss` and `clk b0 b1 b2 a0 a1 rst mc fb fb_logic vdd vss`.

## Reset latency

The first fb rising edge comes N input periods after rst falls, plus a latency L. L is the wait for the first prescaler edge that retimes rst low, which is 0 to 4 input periods (0 to 5 with A = 3, since the prescaler divides by 5 during reset), plus a fixed delay from that input edge to fb of about 0.4 ns at tt. A design run at tt and 1300 MHz moved the fall of rst over six phases, 0.8 input periods apart. L was 0.43 to 2.89 ns for N = 16 and 13 and 0.58 to 3.81 ns for N = 15, and in every case the next fb period was exactly N. That run is a script in the design run folder, not a bench. The bench's latency_ns is the value at one phase (rst falling 6 ns plus 0.37 input periods into the run).

## Results

`CORNER=... [VDD=... TEMP=... RES=... CAP=...] python3 bench/divider.py` runs on the schematics. The clock comes from a 50 ohm source with 30 ps edges through the tap inverter (pfet 1.3 um, nfet 0.65 um). The bench loads clk with 5 fF, out with 10 fF and mc with 5 fF of estimated wire, fb with 10 fF and an inverter, and fb_logic with the logic's clock root and 50 fF. For each N from 12 to 16 it counts input periods between successive fb rising edges over the 3 feedback periods after the first (ring-bench-time.md). Power is that of the prescaler and counters supply, tap excluded, at 800 MHz with N = 16.

| Figure | tt | ss | ff | ss -40 C | ff 1.71 V 105 C | ss, res/cap low | ff, res/cap high |
|---|---|---|---|---|---|---|---|
| freq_mhz | 1350.0 | 1107.8 | 1652.6 | 1000 | 1900 | 1000 | 1900 |
| errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| reset_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| latency_ns | 1.685 | 3.393 | 2.716 | 1.279 | 1.730 | 4.226 | 2.188 |
| power_mw | 0.119 | 0.111 | 0.129 | 0.091 | 0.105 | 0.099 | 0.114 |
| fmax_mhz | 2925 | 2500 | not run | not run | not run | not run | not run |

The tt, ss and ff columns come from `signoff sim signoff/pll.toml divider --corner c` with the output buffer and the fb_logic branch, loaded, at 1.1 times the fastest ring of the present ring and phase buffer. The four crossing columns and fmax_mhz come from the counters before the buffer and were not run again.

fmax_mhz comes from `--fmax`. It steps the input from 1.25 to 3 times the test frequency and gives the last step at which N = 13 and 16 divide exactly. The next step failed at both corners (3250 MHz at tt, 2750 MHz at ss). `--prescaler` runs the prescaler alone from the tap, loaded by the counters' clock inverter.

| Figure | tt | ss | ff |
|---|---|---|---|
| prescaler_errors | 0 | 0 | 0 |
| prescaler_dip, fraction of vdd | 0.892 | 0.913 | 0.885 |

At 300 MHz at ff 1.71 V 105 C, where the TSPC nodes leak fastest among the runs, errors was 0 too (`CORNER=ff VDD=1.71 TEMP=105 python3 bench/divider.py --freq 300`).

Not run: mismatch samples, extracted layout, jitter, and fmax at ff and at the crossings.
