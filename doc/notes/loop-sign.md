# Sign of the pump's correction at ss and ff

lock_sign counts the ten transistor cycles whose pump charge has the wrong sign for the feedback offset. The first loop bench judged the offsets against the settling run's settled offset, and at ss and ff one cycle in ten read wrong. At ss the settled offset was -11.7 ps, while a line through the charge of the last seven transistor cycles (0.072 fC/ps) crossed zero near -31 ps. The cycle judged wrong sat at -11.8 ps and carried +0.96 fC, which is the right correction for a loop whose charge crosses zero 20 ps earlier. The first two judged pulses also carried the pump's enable transient: the pump and detector shared one enable, raised 10 ns before the first judged pulse, and that pulse delivered 24 fC where about 7 fC was due, with a further 7.9 fC 20 to 28 ns after the enable.

## Feedback edge of the fitted divider

The settling run's fitted divider drove fb from an ideal source, a tanh of the ring phase with a 20 to 80 % rise of 70 ps, centred on the phase. The transistor counters drive fb through their output stage, a NOR of two 2 um pfets in series and two 0.65 um nfets, into the detector's input and 10 fF of wire. Its edge rises in 153 ps at tt, 183 ps at ss and 132 ps at ff, and its mid-swing comes 159, 193 and 134 ps after that of its input. The detector's flip-flops take the edge at their own threshold, so the edge shape moves the offset at which the charge per cycle is zero.

Settling runs with the old and the new fitted divider, everything else equal (schematic, design runs of build/run/loop/design/old_divider.py):

| Fitted feedback edge | tt | ss | ff |
|---|---|---|---|
| tanh source, rise 70 ps: settled offset (ps) | -10.9 | -10.2 | -10.8 |
| counters' output stage: settled offset (ps) | -32.9 | -45.8 | -22.9 |
| transistor detector and pump, zero-charge offset (ps) | -32.6 | -45.1 | -22.5 |

The fitted divider now drives a copy of the counters' own output stage, taken from the counters cell of the netlist being run, through the detector's input and the wire estimate of pll_core. Its input is a source low for a quarter of each feedback period of the fitted ring phase, with tanh edges whose 20 to 80 % fall and rise times are those of the counters' own drive into the stage, measured at that corner in the probe run. The fitted feedback edge then rises in 152.8 ps at tt against 153.4 ps on transistors.

The counters now buffer the NOR with two inverters (Feedback divider, Output buffer), and the copy takes the whole chain from fb back to the gate that takes rst, with the flip-flop's output as its drive. The loop bench has not been run with the buffer, so the figures in this note are those of the NOR alone.

## Zero-charge offset

The bench finds the transistor detector and pump's zero-charge offset in a run of its own: the bias, detector and pump on transistors, the pump's output held at the ten cycles' control voltage, ref from 50 ohm with 100 ps edges, and fb from the same copy of the counters' output stage and drive. After two cycles at the first offset, the offset steps from -100 to +60 ps, 20 ps a cycle, and the charge per cycle into the held output is interpolated to zero between the two cycles either side of it. The ten cycles start 50 ps later than this offset, and their signs are judged against it with the deadband of 10 ps.

The zero-charge run and the settling run use a tight truncation error (trtol 1, reltol 1e-4). At tt the zero-charge offset was -32.69 ps at that tolerance and a 25 ps largest step, and -32.72 ps at the default tolerance and a 5 ps largest step. At the default tolerance and 25 ps, the ten cycles' own numerics, it was -34.67 ps. The 2 ps lie well inside the deadband.

## Pump enable

pll_core now has the detector's enable (pfd_en) apart from the pump's (cp_en), as the sequencer drives them: cp_en rises with the bias at the start of the bias wait and pfd_en at close. The loop bench holds cp_en high from the operating point and releases the detector half a reference period before the first judged feedback edge, so every run starts with the pump settled. The pump deck bench/cp_settle.sp (Charge pump, section Enable and tail) gives the time from cp_en rising until a 1 ns pulse delivers its charge within 2 %: 140 ns at tt, 180 ns at ss and 100 ns at ff, against the 2 us bias wait.

## Results

`signoff sim signoff/pll.toml loop --corner c`, schematic. The ten cycles are transistors throughout, and the settling run has the fitted oscillator and divider.

| Figure | tt | ss | ff |
|---|---|---|---|
| zero_charge_offset_ps | -32.62 | -44.91 | -22.58 |
| settled_error_ps (settling run) | -32.88 | -45.70 | -22.93 |
| offset_difference_ps | -0.26 | -0.79 | -0.34 |
| feedback_rise_ps, transistor / fitted | 153.4 / 153.2 | 183.0 / 180.8 | 131.5 / 131.7 |
| check_initial_ps (ten cycles) | 17.1 | 6.2 | 26.2 |
| check_final_ps | -42.0 | -53.4 | -35.6 |
| judged_cycles | 5 | 6 | 6 |
| sign_errors | 0 | 0 | 0 |

These are from the clean-clone run of the README's Results. The run before the ring decks moved to the KLU solver (Closed-loop run time and the two runs, CPU) gave offsets within 0.1 ps of these and judged 6, 7 and 5 cycles, all with the right sign.

Every judged cycle had the right sign. The cycles within 10 ps of the zero-charge offset were not judged. The offset falls from 50 ps late to about 10 ps early over the ten cycles, because the loop pulls it in and overshoots.
