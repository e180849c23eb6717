# Pump leakage with en low

With en low the pump's currents are off, but the up source M14 (pfet_01v8_lvt, W 40 um) still leaks into its drain, and through the switches at the detector's reset state into out. `CORNER=ff VDD=1.71 TEMP=105 python3 bench/pump_dc.py` gives 365 nA out of the pump into out (off_leak_max_na), 6.9 nA at ss and under 0.5 nA at the other corners (Charge pump, Results). This leak charges the loop filter towards vdd. With en high the idle leakage into out is below 0.03 nA at every corner.

## When en is low

The pump's en is the controller's cp_en, decoded from the sequencer's next state (Controller logic, Sequencer):

| State | cp_en | preset | pfd_en | vctrl |
|---|---|---|---|---|
| 0 off | 0 | 0 | 0 | not used, the ring and the bias are off |
| 1 bias wait | 1 | 1 | 0 | driven to vmid by the preset |
| 2 preset, 3 search, 4 close | 1 | 1 | 0 | held at vmid by the preset |
| 5 lock wait, 6 locked | 1 | 0 | 1 | set by the loop |

cp_en rises at the same clk_ref edge as bias_en, fast and preset, at the start of the bias wait, and stays high through restarts, a failed search and a lost reference. It falls only when the enable bit is cleared, when every output of the controller falls at once. So en is low only in state 0, with the bias, the ring and the detector off and the preset open, and no block reads vctrl. Whenever the loop is open on the preset, en is high, the leak is the idle figure, and the preset switch (0.8 to 5.4 kohm) would hold even 365 nA to within 2 mV.

## What it leaves behind

In state 0 the filter (about 60 pF) floats. At ff 1.71 V 105 C the leak raises it by about 6 mV/us, so after some 150 us off it stands near vdd. At the next enable, the bias wait closes the preset at the same edge as cp_en, and the preset brings the filter back to vmid before the first count of the band search.

That start was checked with the preset deck, the filter starting full instead of empty (its .ic at vdd), run outside signoff after the kit's model lines for the corner and the netlisted cells, as in vmid source impedance and the preset from 0 V:

    { head -1 bench/preset.sp; python3 bench/header.py ff 1.71 105; cat build/cells/*.spice; tail -n +2 bench/preset.sp | sed '/^\.ic/s/=0/={vdd}/g'; } > preset.sp
    ngspice -b preset.sp

| Run, filter starting at vdd | vctrl_error_mv | vmid_error_mv | vctrl_settle_us |
|---|---|---|---|
| ff, 1.71 V, 105 C | 0.13 | 0.09 | 1.47 |
| ss, 1.71 V, 105 C | 5.59 | 3.56 | 2.64 |
| tt | 0.82 | 0.58 | 1.88 |
| ss, 1.71 V, -40 C | 13.18 | 5.37 | 3.21 |

Where the leak is large, vctrl is within 0.2 mV of vmid when the first count starts, against the 10 mV that design review R15 allows. The leak therefore does not matter while the loop is open, and the pump is unchanged.

At ss, -40 C a filter that starts at vdd is 13.2 mV above vmid at 3 us. The pump's leak there is 4 pA, so it cannot fill the filter, but a filter left floating for a long time off may stand anywhere between the rails, so this is a limit of the preset from above rather than of the pump. It is recorded here and not mended.

With the source resized for matching (five units of W 12 um, L 0.75 um, W 60 um in all) the same command gives 210 nA at ff 1.71 V 105 C and 3.9 nA at ss (Charge pump, Results).
