# Charge pump

The pump steers two fixed currents. An up source (M14, pfet_01v8_lvt, five units of W 12 um, L 0.75 um) and a down sink (M19, nfet_01v8, ten units of W 3.5 um, L 2 um) run all the time, and each feeds a pair of switches. Every switch is five units of W 1 um, L 0.35 um, pfet_01v8_lvt on the up side and nfet_01v8 on the down side, so the two sides carry equal channel charge near the window centre. With up high, M15 passes the source current into out, and with up low M16 dumps it into the buffer node. The down side does the same with M17 and M18. The buffer node is held at the voltage of out by a unity-gain buffer amplifier, so the idle branch drains stay at the output voltage and no charge is shared when a switch turns on.

A replica branch (M20 to M23, one fifth of the pump) carries the same devices in the on state. The matching amplifier drives the gate of both sources (up_gate) until the replica node equals out. The up and down currents are then equal at whatever voltage out has, and the finite output resistance of source and sink cancels. The sinks mirror ib_cp, which ends in the diode M1 (W 4 um, L 2 um), and each sink unit is W 3.5 um, so the pump current is 8.75 x ib_cp, 87.5 uA (Detector and pump gain near lock). The source and sink units are sized for matching (Pump matching and the static phase error with mismatch).

Each of up, upb, dn and dnb drives one set of up switch gates and one set of down switch gates. The four gate dummies M54 to M57 have five units each of L 0.35 um. The nfet dummies M54 and M55 (gates up and upb) are 1 um wide, and the pfet dummies M56 and M57 (gates dn and dnb) 0.95 and 1.05 um. Their drain and source are shorted on the replica's source nodes, replica_down for the nfet dummies and replica_up for the pfet dummies, so they never conduct. Those nodes hold the bias of the switches' source nodes, so the dummies load the detector's outputs as the switches do, but their charge has no path into out (Switch gate load on the detector's outputs, Detector and pump gain near lock).

## Ports

| Port | Direction | Function |
|---|---|---|
| up, upb | in | up pulse from the detector and its complement |
| dn, dnb | in | down pulse from the detector and its complement |
| en | in | low turns both currents and both amplifiers off, out then only leaks |
| preset | in | high ties out to vmid through a transmission gate (M12, M13) |
| vmid | inout | preset voltage, 0.85 V from the bias block |
| ib_cp | inout | 10 uA into the cell |
| out | inout | pump output, the loop filter's C1 |
| vdd, vss | inout | supply |

The subcircuit port order is `up upb dn dnb en preset vmid ib_cp out vdd vss`.

## Amplifiers

Both amplifiers have an NMOS pair (nfet_01v8_lvt, W 4 um, L 0.5 um) and a PMOS pair (pfet_01v8_lvt, W 8 um, L 0.5 um, body on the tail) in parallel, each pair with a 5 uA tail. Every input drain ends on a diode, and the four diode currents are folded onto one PMOS and one NMOS mirror at the output. The output can then swing from one saturation voltage above vss to one below vdd, independent of the input common mode. The matching amplifier is the first stage of a two-stage loop whose second stage is the replica source. The buffer amplifier drives its own class A stage (M52, six source units, and M53, eleven sink units of W 4 um, L 2 um), which can sink the whole up current while only dn is on. Both loops use Miller compensation, 0.5 pF with a res_high_po zero resistor. A 1 pF MIM capacitor (C3) holds the buffer node through the switching edges. Neither loop includes out, so the loop filter's C1 does not affect their stability.

## Headroom at 1.71 V

Regular pfet_01v8 devices need 1.1 to 1.36 V of source-gate voltage at the pump's current densities, so a regular PMOS source would leave about 0.35 V for the amplifier output at ss -40 C, and a regular PMOS input pair would work only below about 0.2 V. The source, its switches and every PMOS in the amplifiers are therefore pfet_01v8_lvt (0.6 to 0.92 V at 20 uA for W 8 um).

| Point | Device | Hand estimate | Simulated, ss 1.71 V 105 C | Simulated, ss 1.71 V -40 C |
|---|---|---|---|---|
| out 1.15 V, up on | source M14, vsd against vdsat | 0.56 V less a 0.15 V switch drop, vdsat 0.25 V | 0.365 V, vdsat 0.234 V | 0.382 V, vdsat 0.159 V |
| out 0.55 V, dn on | sink M19, vds against vdsat | 0.55 V less a 0.1 V switch drop, vdsat 0.22 V | 0.450 V, vdsat 0.223 V | 0.481 V, vdsat 0.145 V |
| out 0.55 V | input pairs | NMOS pair off below about 0.7 V at -40 C | both pairs conduct | PMOS pair 1.9 uA, NMOS pair 0.47 uA |
| out 1.15 V | input pairs | PMOS pair off above about 0.8 V at -40 C | both pairs conduct | NMOS pair 1.95 uA, PMOS pair 0.33 uA |

At the window ends the switch opposite the voltage works as a cascode (up_drain stays near 1.0 V with out at 0.55 V, down_drain near 0.55 V with out at 1.15 V), so the other device of each branch keeps its margin. The vsd and vds columns are the bench's source_vsd_min_v and sink_vds_min_v. The vdsat values come from ngspice operating points of the same schematic (out held, the switches of one side on), read from the device models in a design run rather than a bench. The pair currents were read the same way on the pump before its source, sink and down switch units were resized (Pump matching and the static phase error with mismatch), and were not read again.

## Results

`CORNER=... [VDD=... TEMP=... RES=... CAP=...] python3 bench/pump_dc.py`, on the schematic (cells/cp.sch). The bench's bias is an ideal 10 uA, so these currents do not include the 1 / R tracking of the bias block. Out is a bench voltage source.

| Figure | tt | ss | ff | ss -40 C | ff 1.71 V 105 C | ss, res/cap low | ff, res/cap high |
|---|---|---|---|---|---|---|---|
| iup over the window, uA | 83.9 to 85.5 | 83.7 to 85.0 | 84.0 to 86.1 | 83.0 to 84.0 | 84.5 to 86.1 | 83.7 to 85.0 | 84.0 to 86.1 |
| idn over the window, uA | 83.9 to 85.5 | 83.7 to 85.0 | 84.0 to 86.0 | 83.0 to 84.0 | 84.6 to 86.0 | 83.7 to 85.0 | 84.0 to 86.0 |
| mismatch_max_pct | 0.049 | 0.060 | 0.057 | 0.012 | 0.145 | 0.060 | 0.057 |
| source_vsd_min_v / sink_vds_min_v | 0.509 / 0.495 | 0.391 / 0.463 | 0.625 / 0.515 | 0.406 / 0.491 | 0.428 / 0.480 | 0.391 / 0.463 | 0.625 / 0.515 |
| net_charge_fc | -0.01 | -0.08 | 0.09 | -0.12 | 0.09 | -0.07 | 0.07 |
| supply_uw, idle, ib included | 476 | 451 | 501 | 440 | 460 | 451 | 501 |
| preset_max_kohm | 1.65 | 2.84 | 0.82 | 5.36 | 1.64 | 2.84 | 0.82 |
| off_leak_max_na, en low | 0.23 | 4.0 | 0.005 | 0.004 | 210 | 4.0 | 0.005 |
| replica_overshoot_pct | 0.12 | 0.34 | 0.02 | 0.40 | 2.17 | 0.41 | 0.19 |
| buffer_overshoot_pct | 0.43 | 0.62 | 1.96 | 0.49 | 5.84 | 1.77 | 0.34 |
| replica_settle_ns / buffer_settle_ns | 23 / 29 | 28 / 30 | 17 / 26 | 28 / 29 | 25 / 32 | 19 / 31 | 25 / 28 |
| buffer_glitch_mv | 1.2 | 0.9 | 2.0 | 1.3 | 1.8 | 1.2 | 1.6 |

The net charge is one 20 ns cycle with up and dn both on for 300 ps from 50 ohm, 50 ps sources, against about 25 fC delivered by each side (85 uA for 300 ps). The overshoot is the worst of 20 mV steps on out at 0.55, 1.15 and 0.85 V, and the followers settle to 5 % in 17 to 32 ns. The gate dummies on the replica's source nodes load the matching loop's second stage, so the replica and the dump node overshoot more than with the dummies on the switches' source nodes (0.36 and 1.99 % at ff 1.71 V 105 C); they still settle within 32 ns. Units of 16 um² in the source and its replica loaded up_gate enough to overshoot the replica by 6.2 % at ff 1.71 V 105 C, so the source units are 9 um² (Pump matching and the static phase error with mismatch).

With en low the currents are off, but the lvt source (W 60 um) still leaks into its drain. With the switches at the detector's reset state this reaches out as 210 nA at ff 1.71 V 105 C and 3.9 nA at ss. With the up switch held on it is 359 nA (off_leak_forced_max_na). While en is high the idle leakage into out stays below 0.03 nA at every corner, because the idle switches see no drain-source voltage.

## Enable and tail

The sequencer raises the pump's en (cp_en) with the bias at the start of the bias wait, so the pump has settled long before the detector is released at close. bench/cp_settle.sp, a plain deck, runs the bias cell feeding the pump as in pll_core, the detector driving up, upb, dn and dnb, and the pump into the loop filter with vctrl held by a source. ref and fb come from 50 ohm with 100 ps edges, and the pump's current is read between out and the filter.

The deck raises the bias en, fast and cp_en together at 10 ns, and from 30 ns gives a 1 ns up pulse and a 1 ns down pulse in turn, one a reference period. enable_settle_ns is the time from cp_en rising to the first pulse from which every pulse delivers its charge within 2 % of the last pulse of its kind. Then, with the pump enabled throughout, one 1 ns up pulse and one 1 ns down pulse are given with vctrl held at 0.55, 0.85 and 1.15 V. tail_up_pct_0v55 and the like are the charge 5 to 20 ns after the pulse's later edge, as a share of the pulse's charge (from 1 ns before it to 5 ns after), in magnitude.

`signoff sim signoff/pll.toml cp_settle --corner c`, schematic:

| Figure | tt | ss | ff |
|---|---|---|---|
| enable_settle_ns | 140 | 180 | 100 |
| pulse_up_fc, settled | 87.5 | 70.4 | 108.2 |
| pulse_down_fc, settled | -81.8 | -66.6 | -105.0 |
| tail_up_pct at 0.55, 0.85, 1.15 V | 0.99, 0.96, 1.00 | 1.22, 1.13, 0.95 | 0.62, 0.72, 0.14 |
| tail_down_pct at 0.55, 0.85, 1.15 V | 1.73, 0.89, 0.76 | 0.41, 0.80, 0.93 | 0.06, 0.36, 0.36 |

At tt the first pulse after the enable delivered a quarter of its settled charge and the second 1.7 times it, while the bias and the replica and buffer amplifiers settled (the pump before its matching, same command). After 100 to 180 ns every pulse is within 2 %, which is short against the 2 us bias wait. A down pulse delivers about 5 % less than an up pulse of the same input width, because the detector's outputs and the two switch types turn on and off at different speeds. That difference is part of the detector and pump's zero-charge offset (Sign of the pump's correction at ss and ff).

The tails are up to 1.7 % of a 1 ns pulse (1.4 fC at tt, 0.55 V, down), against under 0.8 % before the pump's matching (0.27 to 0.76 % at the three corners). After a pulse both output switches are off, so the tail reaches out through the off switches' drain capacitance while the dump node and up_drain and down_drain recover from the switching edges. Design runs of the same command at tt, each with one change put back:

| Pump and detector | tail_up_pct at 0.55, 0.85, 1.15 V | tail_down_pct at 0.55, 0.85, 1.15 V |
|---|---|---|
| as built | 1.02, 0.90, 0.93 | 1.48, 0.84, 0.87 |
| source units of W 8 um, L 0.5 um | 1.04, 0.92, 0.93 | 1.45, 0.81, 0.84 |
| down switches and nfet dummies of W 0.42 um, L 0.15 um | 0.72, 0.53, 0.63 | 0.90, 0.74, 0.76 |
| the detector's output chain and reset path as before | 0.74, 0.68, 0.71 | 0.78, 0.37, 0.34 |

The larger down switches and the detector's faster, larger edges each add about half of the increase, and the larger source adds none. The tail is counted in the pump bench's charge per cycle, so the static phase error includes it. For the loop's dynamics, 1.5 % of a correction arriving 5 to 20 ns late is a delay of about 0.2 ns on average, small against the 1 ns of loop delay that the filter's margin allows for. It was left as it is.

Not yet run: noise, the extracted layout, and unequal edges or skew between up and upb in this bench. Mismatch samples of the whole detector and pump are in the pump bench (Static phase error and reference spur).
