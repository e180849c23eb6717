# Real-number models

Every analog block has a real-number SystemVerilog model in model/sv/, and pll_analog joins them with the ports of the controller. The models run in Icarus 13 (`iverilog -g2012`) and in Verilator 5 (`--binary --timing`). Their time unit is 1 ns and their precision 1 fs, set in model/sv/timescale.svh. The define MODEL_PRECISION (with MODEL_PRECISION_S in seconds) builds them at another precision, which only the hold case at 1 ps uses. Every model and bench includes model/sv/model_time.svh for its time in seconds and the wait to a pending event; a package function would serve too, but Icarus reads $realtime inside a package in the precision's unit. The lock harness and the logic bench include model/sv/pll_system.svh, which joins pll_ctrl to pll_analog, its fb input to the core's fb_logic, and holds the register addresses, the STATUS bits and the APB tasks.

The parameters of one corner come from the JSON file that model/fit.py writes. model/sv_params.py checks it (every key present and finite, grids increasing, 16 ring rows of the grid's length, positive parts; a row may be null for a band that was not fitted, as in the loop bench's one-band fit, and at least one band must be fitted) and writes a data file of `name value` lines in the order the models read them. The models read that file at time 0 from `+model_params=FILE`, so one build runs any corner.

## Blocks

| Module | Block | Behaviour |
|---|---|---|
| bias_model | bias | Gives the ring-current error, -1 while en is low. After en rises with fast high the error is -exp(-t/tau), tau = start_s / ln 100; with fast low tau is slow_tau_s. When fast falls, fast_error is added and decays with slow_tau_s. vmid is vmid_v while en is high. The error is updated every 1 ns while it changes. |
| pfd_model | pfd | up rises delay_s - skew_s / 2 after the rising edge of reference, and dn delay_s + skew_s / 2 after that of fb. Both fall reset_s after the later of the two rose. pe samples (up or dn) window_s after the first of them rose and holds until the next sample. en low clears everything. |
| cp_model | cp | With en high the output current is up_a(v) when up is high, less down_a(v) when dn is high, plus leak_a, with v the filter's input node. Outside the grid the source falls linearly to zero at vdd and the sink at 0 V. preset gives a conductance 1 / preset_ohm to vmid. After each pulse a tail decays with 8 ns, sized so that 5 to 20 ns after the pulse it carries tail_fraction of the pulse's net charge (a negative share gives a tail of the opposite sign). When a pulse pair ends, its charge is brought to the transistors' measured charge at its width difference (below). |

## Charge of a pulse pair

The transistor detector and pump do not deliver I times the pulse width near lock: the skew of the up and dn paths and the charge of the switches move the zero-charge offset by tens of picoseconds and change the gain near lock. model/fit.py therefore measures the net charge per reference cycle against the feedback offset (Fitted parameters of the real-number models, Detector and pump charge), and the models carry that curve.

For a pair of pulses of widths w_up and w_dn at the filter input voltage v, with x = w_up - w_dn:

Q(x, v) = charge_c interpolated linearly in x at each level of pump.charge, then linearly in v between levels

where each level's widths are its measured offsets plus skew_s, the x that the detector model gives at that offset. Beyond a level's widths the longer pulse's current carries the rest (up_a beyond the largest, down_a below the smallest), and beyond the outer levels the nearest level holds. At the pair's end the pump adds, over 100 ps, the charge

Q(x, v) - q - tail_fraction_total - leak_a / reference_hz

where q is what the currents delivered during the pulses and tail_fraction_total the charge that the pair's tail will still deliver, so that one reference cycle carries Q in steady state, as the transistors' cycle does. The models therefore settle at the transistors' zero-charge offset less the detector's skew, and their gain near lock is the curve's slope there; model/loop.py's `lock_gain` takes that slope, fitted over the points within 50 ps of each level's zero, as the pump current of the loop's gain. A pair with one pulse missing (en falling mid-pair) gets no correction.
| loop_filter_model | loop_filter | Three nodes: in (C1), the zero (R2 to C2) and vctrl (C3 plus port_f). Every change of the pump's current, the preset or the tail first advances the state to that time with the old input, in trapezoidal sub-steps of at most 100 ps and at most a quarter of the fastest time constant, which is bounded by the trace of C^-1 G with the preset's conductance included. The pump's charge enters each sub-step exactly, the tail as its integral. vctrl is refreshed every 100 ps. |
| ring_model | ring and phase buffer | The frequency is the band's row of the table, interpolated linearly in vctrl and held at the grid's ends, times (1 + the bias's error), reached through a first-order lag at pole_hz. The phase is integrated exactly between updates (a 100 ps grid and every edge) and an edge is placed where the phase reaches the next half cycle; the remainder carries to the next edge. ph0 is high while en is low and falls start_s after en rises. The phase buffer is folded in, and its delay is part of the divider's latency. |
| divider_model | prescaler and counters | Counts rising edges of ph0. rst holds the counters and fb low at once and is released at a prescaler edge (the prescaler divides by 4 while held). fb rises latency_s after every N-th edge and falls four edges later. N = 4B + A is loaded at the end of each period, as the counters load B and A. fb_logic, the logic's clock, is fb itself, because the fit does not measure the delay of the counters' second buffer (about 0.1 ns, nothing to the logic's counts). |

Scheduled events (the detector's edges and pe, the divider's fb) use one pending time per kind, served by a process that waits and then checks the time again, because neither simulator gives a portable cancellable delay (model-scheduled-events.md).

## Assertions

Each kind is counted in pll_model_pkg, and the first 20 are printed. A bench reads the counts (window_count, band_count, divide_count, overlap_count) and says which it expects.

| Kind | Condition |
|---|---|
| window | vctrl outside 0.55 to 1.15 V while pfd_en is high and preset low, counted once each time it leaves |
| band | band unknown (X or Z) while the ring is enabled, or a band without a fitted row (the ring then gives no edges) |
| divide | B and A not a legal N (12 to 16) when the counters load them or while they run |
| overlap | up and dn both on longer than reset_s plus 100 ps |

## Bench hooks

Only a bench drives these, by hierarchical assignment. None is a product input.

| Instance | Hook | Use |
|---|---|---|
| ring | scale | ring table scaled (design review R3 and R14 cases, the step's trim) |
| ring | ceiling_hz | highest frequency the ring reaches (R10) |
| ring | override_hz | ring at a fixed frequency whatever band and vctrl (R1) |
| ring | stopped | no edges with en high (R18) |
| ring | instant, start_phase | starts at once at a given phase (step harness) |
| bias | settled | currents settled at once |
| loop_filter | set_state(in, zero, vctrl) | node voltages now |
| divider | start(counted) | counting from now with edges already counted |

## Harnesses and Python

| Harness | Used by | Contents |
|---|---|---|
| model/sv/step_harness.sv | `sv_run.step`, the logic bench's hold case | pll_analog with the loop closed at a fixed band and N, started from filter node voltages, a ring trim and the first cycle's feedback offset; prints each cycle's offset and the ring's frequency averaged over the cycle from its own phase |
| model/sv/charge_harness.sv | `sv_run.charge_run`, the fit's charge check | pfd_model and cp_model with the output held at a level, one feedback offset a reference cycle from a file; prints each cycle's width difference and charge over the period centred on its reference edge, the tail integrated exactly |
| model/sv/lock_harness.sv | `sv_run.lock_time` | pll_ctrl and pll_analog from power-up with the filter at 0 V; DIV and CTRL.enable written over APB; ends when the frequency averaged over each reference cycle has stayed within 1 kHz of N x fref for 500 cycles with locked high, or when STATUS shows cal_fail or lock_fail |
| tb/logic/logic_tb.sv | bench/logic.py | the self-checking logic bench below |

model/sv_run.py compiles a harness once in the call's folder (a later call with the same sources and options reuses it), runs one simulator process and parses the summary line. It raises SimulationError on a missing tool, a failed compile or run, a missing or garbled summary, or a run that reached its cycle limit. `lock_time` runs in Verilator by default (Icarus reads the logic only as Yosys writes it with `make -f rtl/rules.mk rtl-icarus`), `step` in Icarus.

## Logic bench

bench/logic.py (`make -f model/sv/rules.mk logic`, the bench `logic` of signoff/pll.toml) runs bench/reset_test.py's reset test, then tb/logic/logic_tb.sv in Verilator with the parameters of tests/cases/model_nominal.json, one process a case and two at a time. Each case starts from power-up with the filter at 0 V and ends with its result line. Every case also checks the sequence rules (en_ring never high with fast or with the bias off, at least 100 ns low before each restart, pfd_en never with preset, cp_en with bias_en, locked only with pfd_en) and that no band, divide or overlap assertion fired. A window assertion fails a case unless the case expects it.

| Case | Checks |
|---|---|
| lock_12 to lock_16 | locked within 40 us of enable; frequency within 1 kHz of N x fref over 100 cycles; vctrl in the window; N on the divider; the band nearest N x fref at vmid (either of two within two counts); STATUS |
| sequence | the N = 16 lock, and bias_en, fast, cp_en and preset rising at one edge, fast high for 100 cycles, en_ring rising as fast falls, the search running before preset falls, pfd_en at or after preset's fall, the counters restarted before pfd_en, locked at least 64 cycles after pfd_en |
| r1_count_0.50 to r1_count_2.00 | the ring held at 0.5, 0.99, 1.01, 1.5 and 2 x N x fref; every COUNT seen during the search within one of 64 or 256 times the ratio, and both kinds seen |
| r1_offset_-200ps to r1_offset_200ps | the ring held at N x fref with fb servoed to -200, -60, 0, 60 and 200 ps from clk_ref; counts 64 and 256 within one, cal_done, locked within 200 cycles of the search's end |
| r3_band0_fast, r3_band15_slow | ring scaled so that band 0 runs at 1.3 x target, or band 15 at 0.7 x; cal_fail, the loop never closed, the failed band kept, COUNT equal to that band's 256-cycle count within one |
| r4_reference_stop | lock with auto_recal, clk_ref stopped 10 us: locked low within 200 ns, STATUS readable with ref_lost set, no bus access hangs, relock within 40 us of the return |
| r10_compliance | ring at most 0.3 % below N x fref: lock_fail and locked never high |
| n_change | DIV = 17 and 11 refused with pslverr and DIV unchanged in lock; DIV = 13 in lock: relock at 650 MHz within 1 kHz, lost clear, the divider never set to another N |
| r16_random_sync | built with tb/logic/sync_bit_random.sv, which gives each synchronizer a random extra cycle (a fixed seed for each instance): DIV written seven times while enabled (15 and 16 back to back); every N driven is one written, in order, and the loop locks at the last |
| r18_dead_ring | ring stopped after en: cal_fail within 10 us of the search's start (STATUS.state 3), STATUS readable, loop never closed |
| r11_hold | step harness in Icarus, started in lock at N = 16 (band 10) at the models' static offset (`sv_run.static_offset`, the measured curve's zero less the skew): after 50 cycles, in which the filter, started at rest, settles into the ripple of the pump's pulses and their correction, the frequency averaged over each of 1000 reference cycles within 50 Hz |
| r11_hold_1ps | the same run built at 1 ps precision, expected to fail; the bench counts a failure if it does not |

## Results

| Figure | Value | Command, source |
|---|---|---|
| logic.failures | 0 | `signoff sim signoff/pll.toml logic --corner tt`, model with nominal parameters |
| logic.reset_unknowns | 0 | same run |
| CPU of the logic bench | 173 s (two Verilator builds of about 60 s each) | same run |
| lock time from enable, N = 12 to 16 | 25.4 to 25.7 us, frequency within 7.8 Hz | logic bench lock cases |
| band and locked vctrl | 6 / 0.829 V, 7 / 0.867 V, 8 / 0.893 V, 9 / 0.904 V, 10 / 0.902 V for N = 12 to 16 | logic bench lock cases |
| locked low after the reference stops | 137 ns, with rtl/sync_bit.sv and with the random extra cycle | r4_reference_stop, both builds |
| cal_fail after the search starts, ring stopped | 2.71 us | r18_dead_ring |
| worst frequency held in lock over 20 us | 2.8 Hz at 1 fs, 4144 Hz at 1 ps | r11_hold and r11_hold_1ps |
| 200 ps step against model/loop.py's discrete loop | 0.36 % of the step at most over 60 cycles | `python3 -m pytest -q tests/test_sv_run.py -k sampled` (no tail, control pole put far out) |
| Icarus against Verilator, 1 ns step, 1000 cycles | identical offsets | step harness in both, design run |

The fault tests/faults/band_search_slip.patch (the two final counts compared the wrong way) raises logic.failures to 7: lock_13, lock_14, lock_16 and sequence lock one band off the nearest, lock_12 does not lock within 40 us, and r3_band0_fast keeps band 1 with COUNT 347. At N = 15 bands 9 and 10 lie within 0.13 counts of each other, so either is accepted. Run on a copy of the tree with `patch -p1`.

## Not run

The benches run the models with the nominal parameters. The corner files of model/fit.py's design runs (build/run/fit/CORNER/fit_CORNER.json) were run once through `sv_run.lock_time` at N = 12 and 16: every run locked in 25.5 to 25.9 us with no assertion, and none of it is a bench. The ring's start (start_s) gives its first edge without the transistor ring's settling. The pump's enable has no settling of its own, and vmid has no source impedance, so the preset's time constant from 0 V is that of preset_ohm alone (about 0.3 us into C2, against about 0.6 us with vmid's 5.7 kohm). The R4 case first gave 195 ns with rtl/sync_bit.sv and 223 ns with the random extra cycle, against 200 ns; the controller now withdraws locked at the sixth quiet feedback edge (logic reference monitor note), and the bench runs R4 in both builds.
