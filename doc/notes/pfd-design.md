# Phase-frequency detector

The detector is two identical static flip-flops with their data tied high, one clocked by ref and one by fb, and a shared reset. A rising ref edge sets up and a rising fb edge sets dn. When both are set, a tap inverter on each side feeds a NOR, then one inverter and a NAND with en, and the NAND output resets both flip-flops. That path keeps both outputs on for the reset pulse, so the pump always delivers a pulse on each side and the detector has no dead zone. en low holds the reset on, so up and dn stay low.

Each flip-flop is a master latch (an AOI21 with an inverter) that loads a one while its clock is low, a NAND of the clock and the master that sets the output latch on the rising edge, and an output latch (an AOI21 with an inverter). Reset drives both latches low, and a reset released while the clock is still high leaves the output low until the next rising edge. The two sides, their taps and their drivers are the same devices, so up and dn see equal delay.

Each output latch drives an inverter that isolates it from the pump switches. From there up is made by a pass gate and an inverter, and upb by two inverters. The pass gate stands in for the first inverter in delay, and a weak cross-coupled pair between up and upb pulls the two edges together. dn and dnb are made the same way.

## Phase window

The phase window signal pe tells the lock detector that a pump pulse outlived about 1 ns. The OR of the two flip-flops (a NAND of the taps) clocks an arming flip-flop of the same design as the detector's. Its output passes through a res_high_po resistor (W 0.35 um, L 28 um) into a 4 x 4 um MIM capacitor and two inverters, and the delayed edge clocks a master-slave flip-flop whose data is the same OR. The delayed edge also resets the arming flip-flop, so there is exactly one sample per cycle, and pe holds its value until the next cycle's sample. Because the window runs from the start of the pulse, and the pulse carries the reset pulse as well, pe is set for a phase error of the window less the reset pulse.

## Ports

The subcircuit port order is `ref fb en up upb dn dnb pe vdd vss`.

| Port | Direction | Function |
|---|---|---|
| ref | in | reference clock, its rising edge sets up |
| fb | in | feedback clock, its rising edge sets dn |
| en | in | low holds both flip-flops and the arming flip-flop reset |
| up, upb | out | pump up switch drive and its complement |
| dn, dnb | out | pump down switch drive and its complement |
| pe | out | high for a cycle whose pump pulse outlived the window |
| vdd, vss | inout | supply |

## Sizes that set the timing

| Device | Size | Sets |
|---|---|---|
| tap inverters | 2 x 0.84 / 1.68 um | reset pulse, with the NOR (2 x 0.42 / 1.68 um), the chain inverter (2 x 0.84 / 1.68 um) and the NAND (2 x 1.68 / 1.68 um) |
| output latch AOI21 | PMOS 2.52 um, reset NMOS 1.26 um | a full output swing before the reset arrives |
| isolating inverter | 2 x 0.84 / 1.68 um | drives the output chain |
| pass gate | 2 x NMOS 0.42 um, PMOS 0.84 um | complement delay |
| first upb inverter | 2 x NMOS 0.64 um, PMOS 0.84 um | upb rise against up fall |
| output inverters | 3 x 0.84 / 1.68 um | edges into the pump's switch gates, one set of up and one set of down switches an output |
| cross-coupled pair | 2 x 0.42 / 0.42 um | crossing near mid-swing |
| R1, C1 | 0.35 x 28 um, 4 x 4 um | phase window |

Every device is at the minimum length. The cell has 70 nfet_01v8 and 70 pfet_01v8 instances (the widened ones with two or three units), one res_high_po and one cap_mim_m3_1.

## Results

From the schematic (cells/pfd.sch), `CORNER=... [TEMP=... VDD=... RES=... CAP=...] python3 bench/pfd.py`. ref and fb come from 50 ohm with 100 ps edges, and up, upb, dn and dnb carry 5 fF each and pe 3 fF. Widths and skews are taken at mid-swing over the settled cycles.

| Figure | tt | ss | ff | ss -40 C | ff 1.71 V 105 C | ss, res/cap low | ff, res/cap high |
|---|---|---|---|---|---|---|---|
| reset_pulse_ps, aligned | 230 | 296 | 180 | 296 | 225 | 297 | 180 |
| reset_min_ps | 219 | 282 | 171 | 290 | 209 | 282 | 171 |
| reset_max_ps | 235 | 302 | 185 | 309 | 226 | 302 | 185 |
| updn_skew_ps | -0.08 | -0.13 | -0.06 | -0.07 | -0.11 | -0.13 | -0.06 |
| gain_error_pct, +-200 ps | 1.41 | 2.04 | 1.17 | 1.28 | 1.70 | 2.00 | 1.19 |
| complement_skew_ps | 11.2 | 14.1 | 7.0 | 16.9 | 10.7 | 14.1 | 7.0 |
| crossing_offset_mv | 206 | 206 | 161 | 246 | 187 | 205 | 161 |
| pe_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pe_threshold_ns | 1.0 | 1.5 | 0.7 | 1.4 | 0.8 | 0.9 | 1.1 |
| slow_up_ns / slow_dn_ns | 66.6 / 1.5 | 67.0 / 2.0 | 66.2 / 1.2 | 67.1 / 2.0 | 66.5 / 1.5 | 67.0 / 2.0 | 66.2 / 1.2 |
| disabled_pulses | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| power_mw, aligned | 0.067 | 0.063 | 0.071 | 0.058 | 0.068 | 0.061 | 0.073 |

reset_min_ps and reset_max_ps are the shorter output of every settled cycle with fb aligned, 200 ps and 2 ns late or early, and 0.5 ns late. The aligned pulse is about 10 ps longer than the offset one. gain_error_pct compares the mean up width less the mean dn width with the applied +-200 ps. pe_errors counts wrong pe reads, just before the next ref edge, with fb aligned, 200 ps late or early and 0.5 ns late (pe must be 0), and 2 ns late or early (pe must be 1). pe_threshold_ns is the first phase error that sets pe while fb slips 0.1 ns a cycle. slow_up_ns and slow_dn_ns are the total widths over 165 ns with fb at 40 MHz.

The output chain is sized for the pump's switch gates and their dummies, about 30 fF of gate an output, so into this bench's 5 fF its complement edges are far apart (up to 16.9 ps, and crossing up to 246 mV from mid-swing). Under the pump's own load the skews of up against dn and upb against dnb are within 1.41 ps (`make pump-skew`, Switch gate load on the detector's outputs), and each output and its complement break before they make by the same time on both sides.

Not yet run in this bench: mismatch samples (the pump bench's samples include the detector), the extracted layout and supply noise.
