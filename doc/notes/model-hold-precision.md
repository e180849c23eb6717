# Models: hold case at 1 ps did not fail

The hold case starts the model in lock and requires the frequency averaged over each reference cycle to stay within 50 Hz for 20 us; the same run at 1 ps precision is meant to fail. With equal up and down currents it did not: the ring carries its phase remainder, so every N-th edge landed exactly on the reference grid, the offset stayed at 0 and the worst deviation was 0.0002 Hz at both precisions (N = 12, 13, 15 and 16).

A real pump is not matched. The nominal parameters now carry the pump design note's largest mismatch at tt (0.089 %), so the loop settles with fb 0.226 ps early, which 1 fs resolves and 1 ps does not. The hold case starts at that offset.

| Precision | Worst deviation over 1000 cycles (Hz) | Offset range (ps) |
|---|---|---|
| 1 fs | 6.0 | -0.227 to -0.226 |
| 1 ps | 5088 | -1 to 0 |

Shown by `python3 bench/logic.py` (cases r11_hold and r11_hold_1ps), model with nominal parameters (control-path pole 82 MHz).

## With the measured charge

Once the models carried the detector and pump's measured charge, the hold case failed at 1 fs (228948 Hz over 1000 cycles): it still started at the 0.226 ps of the pump's current mismatch, while the models now settle at the measured curve's zero less the detector's skew, -28.7 ps with the nominal parameters, so the run began with a 28 ps phase step. The hold case now starts at the models' own static offset (`sv_run.static_offset`). It also judges the 1000 cycles after 50 of settling, because the step harness starts the filter at rest, without the ripple of each pair's pulses and the correction charge that follows them, and the first cycles moved by up to 751 Hz (6 fs) as the filter settled into it.

| Precision | Worst deviation over the 1000 cycles after 50 (Hz) |
|---|---|
| 1 fs | 2.8 |
| 1 ps | 4144 |

Shown by `signoff sim signoff/pll.toml logic --corner tt` (cases r11_hold and r11_hold_1ps), model with nominal parameters.
