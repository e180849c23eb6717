Design review
=============

The plan was read by reviewers who had only the specification and the plan, and each
finding below rests on a worked case. A second reading of the plan added S1 to S4, and a
reading after the first transistor loop added R14 to R18, and a reading of the as-built
netlists after the logic and the corners added R19 to R24, and a reading of the repaired
blocks against the rest of the loop added R25 to R27. Findings on parts that are not
built yet name the part that will cover them, and stand in signoff/pending until that part
exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The reference clock samples the feedback clock to count it. At ff and N = 12 a
       trial band puts fb near 92 MHz, which aliases to about 10 counts, and in lock fb
       sits within 60 ps of clk_ref, so locked never asserts.
     - high
     - Each count is made by a counter clocked by fb, with a synchronised window enable
       and a synchronised done. fb is an asynchronous clock in the flow.
     - Logic bench (``python3 bench/logic.py``), cases ``r1_count_0.50`` to ``r1_count_2.00``
       (counts 32, 63-64, 64-65, 96 and 128, each within 1) and ``r1_offset_-200ps`` to
       r1_offset_200ps (lock with the feedback offset swept).
   * - R2
     - The search decides at vmid while the band plan counts on the whole window, so at
       ss, N = 16, a fastest band that reaches 800 MHz only at 0.94 V sets cal_fail.
       Keeping a bit when the count is at most 64 leaves vctrl up to a band step high.
     - high
     - The final code and the next faster code are both counted and the nearer to 64
       is kept. cal_fail is judged on that count against the window less the drift
       reserve. Bands are at most 12 % apart at vmid, and a set bit removes capacitance.
     - The tuning bench prints the extreme bands at vmid and the largest step at every
       corner. The model bench's edge cases at ss N = 16 and ff N = 12 (see R14).
   * - R3
     - With a final code of 0 the search never counts band 0. A band 0 at 1.3 times the
       target closes the loop, vctrl falls to ground and nothing reports it.
     - high
     - The final count covers the chosen code, and lock_fail is set when lock has not
       come 512 reference cycles after closing.
     - Logic bench cases r3_band0_fast and r3_band15_slow: cal_fail, loop never closed.
       The bring-up code's case is not built yet (pending as bringup).
   * - R4
     - Registers and lock detection on clk_ref: a stopped reference leaves locked high,
       drives vctrl to ground and stalls every APB access.
     - high
     - Registers on pclk with synchronisers to clk_ref. An fb-clocked monitor sets
       ref_lost after 8 feedback edges with no reference edge.
     - Logic bench case r4_reference_stop, with the plain synchronizers and with the
       random extra cycle: locked falls within 200 ns (137 ns in both), STATUS is read
       with ref_lost set, and the loop relocks with auto_recal.
   * - R5
     - The plan's gain tolerances multiply to 0.54, not 0.62, which puts the bandwidth
       at 1.14 MHz. res_high_po moves by +13.8/-14.8 % and MIM by 11.5 %.
     - medium
     - The pump current is proportional to 1/R of res_high_po so that Icp x R2 tracks.
       The spread is budgeted at 0.65 to 1.45 against 0.6 to 1.6 allowed.
     - ``make loop-model``: model/loop.py over N, the window, the corner passives and
       the budget extremes gives 1.33 to 2.60 MHz and 45.9 to 49.2 deg with the control
       path's pole. The model bench judges the rows at each corner on fitted parameters.
   * - R6
     - A margin from the continuous equations ignores sampling and about 1 ns of delay.
     - medium-high
     - model/loop.py sums the aliases of the sampled loop and applies the real delay.
       See S2 for the sizing that follows.
     - ``make loop-model`` compares the sampled step overshoot with the margin at the
       passive corners and both ends of the window.
   * - R7
     - Flicker noise of the ring's fixed current is frequency noise. A short mirror gives
       about 30 ps rms.
     - high
     - The ring's mirror in the bias has long devices and an RC filter on its gate with
       the pole at 50 kHz or below.
     - The jitter bench (``python3 bench/jitter.py``, rows random_jitter and
       random_jitter_stretch) at tt, ss and ff prints the bias and V-to-I share
       (jitter.bias_ps) beside the other sources. The filter is the resistors R4 and R5
       against the mirror's gate capacitance, so the planted fault fault_ring_filter
       bypasses them, tying the mirror's gate to its diode node, and the jitter row must
       then fail. bench/bias.py prints the filter pole.
   * - R8
     - The closed transistor loop can take an hour a corner on one thread.
     - high
     - Lane load of 150 fF and one clkbuf_4 input a phase, a run started near lock, and
       a 200 ns timing before the full run. Above 25 minutes a corner the two runs of
       the specification serve.
     - The loop bench prints its CPU seconds (cpu_s); doc/notes/loop-timing.md records
       the decision.
   * - R9
     - Starting the model off-frequency makes a 0.25 % tuning error fail the agreement
       row with perfect dynamics.
     - medium
     - The model starts from the state the transistor run shows over its first three
       feedback periods.
     - tests/test_agreement.py (test_shifted_tuning_curve_is_not_read_as_a_dynamics_error)
       runs the model against itself with its tuning curve 0.25 % off: started as fitted it
       reads 17.9 % of the step, started from the first three periods 0.3 %. The loop bench
       compares both transistor runs this way and prints model_error_pct (README).
   * - R10
     - A frequency-only lock detector misses a loop that slips a cycle every 333
       reference cycles, and every N change sets lost.
     - medium
     - Phase window: pe marks a pump pulse longer than about 1 ns. Locked after 64
       clean cycles, lost after 4 with pe within 64, judged only from locked.
     - bench/pfd.py checks pe at 0.5 ns and 2 ns. Logic bench cases r10_compliance
       (ring capped 0.3 % below the target: locked never rises, lock_fail set) and
       n_change (lost stays clear, relock at the new N).
   * - R11
     - At 1 ps precision the model's half-period edges step the frequency by 0.16 %.
     - medium
     - 1 fs precision, real-valued phase with the remainder carried, frequency averaged
       over each reference cycle.
     - Logic bench cases r11_hold (6.0 Hz worst over 20 us at 1 fs) and r11_hold_1ps
       (5.1 kHz at 1 ps, which the bench requires to fail).
   * - R12
     - The window edges may lie outside device headroom: an NMOS V-to-I is off near
       0.55 V at -40 C, and neither input pair alone covers the pump's window at 1.71 V.
     - medium (hazard)
     - Amplifier-forced V-to-I across res_high_po; complementary input pairs in the
       pump's amplifiers.
     - At tt, ss and ff: the pump bench (``python3 bench/pump.py``, static phase error
       with the pump's output held from 0.55 to 1.15 V, schematic) and the tuning bench
       (the ring over the whole window). ``make headroom`` adds the V-to-I gain and the
       slow-cold crossing, and doc/notes/crossings.md the four crossings.
   * - R13
     - Eight inverters in one path allow a static latched state, so a noiseless start
       may never oscillate.
     - medium (hazard)
     - The ring's nodes are forced to a differential state while en is low. Keepers are
       sized against the stages at ff and -40 C.
     - The ring_start bench (``python3 bench/ring_start.py``) at tt, ss and ff, the
       project's own row ring_start: from the forced and both latched states and from
       the bias's power-up, bands 0 and 15, steady oscillation within 20 ns.
   * - S1
     - The band search starts while the ring's filtered bias (time constant at least
       3.2 us) is still about a third short, so early trials count a slow ring and keep
       wrong bits.
     - high
     - The bias has a fast input that shorts the filter resistor during the bias wait
       and releases it before the search.
     - bench/bias.py prints the start time with and without fast. The logic bench checks
       fast against the ring's enable in every case, and the model bench's lock time
       carries the gate's settling after fast falls (fitted at each corner).
   * - S2
     - The plan's 7.5 deg of sampling delay is a zero-order hold that a pulsed pump does
       not have. The true margin of the plan's filter is about 59 deg, above the 56 deg
       limit.
     - medium
     - The margin is computed from the alias sum with the real delay, and the filter is
       sized for 50 deg with gamma chosen so that the margin peaks at the crossover
       (continuous margin 50.7 deg, gamma 0.879).
     - ``make loop-model`` and tests/test_loop.py; doc/notes/model-plan-margin.md.
   * - S3
     - One enable for bias and ring releases the ring's forced state before its stages
       have current, so the ring can settle in its static state.
     - high
     - The ring has its own enable, asserted after the bias wait.
     - bench/ring_start.py starts the ring on the real bias in that order. The logic
       bench checks in every case that en_ring rises only after fast falls and stays low
       for at least 100 ns before each restart.
   * - S4
     - No run checks that a band chosen at one temperature and supply holds lock at the
       other extremes, while the band stays fixed and vctrl absorbs the drift.
     - high
     - Choose the band at each temperature and supply extreme of a process corner and
       require the vctrl that gives the target to stay inside the window at the others.
       The sequencer's cal_fail reserve is sized from the result (0.15 V).
     - ``make band-drift``: 72 cases at 600 and 800 MHz, none outside the window, the
       worst 0.114 V from the top edge (doc/notes/band-drift.md). In CI the model bench
       holds each N's band at the other temperature and supply extremes and prints the
       control voltage, bandwidth and margin there (held_outside_window = 0 at tt, ss
       and ff).
   * - R14
     - A 64-cycle count resolves 1.6 % of frequency, so the final choice between two
       bands is good to about 3 %, and a band 4 % fast at K_rel 0.46 /V can read 68 and
       set cal_fail.
     - high
     - The final code and the next faster code are counted over 256 reference cycles each,
       and cal_fail is judged on that count (more than 16 counts, 6.25 %, from 256).
     - Model bench edge cases: at ss, N = 16, with band 15 at 0.96 times the target at
       vmid, and at ff, N = 12, with band 0 at 1.04 times, so that only vctrl reaches the
       target: no cal_fail, lock in 19.6 and 25.5 us (model bench at ss and ff).
   * - R15
     - If the preset starts with the search, the empty filter holds vctrl near 0.6 V
       through the first count and its bit is wrong.
     - high
     - The preset switch closes at the start of the bias wait. The vmid divider was
       halved in impedance, because at ss vctrl was still 13 mV low when the first count
       starts (doc/notes/bias-vmid-preset.md).
     - ``preset`` bench (bench/preset.sp) at every corner: vctrl -0.46, -2.93 and
       -0.03 mV from vmid at 3 us at tt, ss and ff (-4.3 mV at ss, -40 C).
   * - R16
     - Multi-bit fields through per-bit synchronizers can be seen as a mixture of old and
       new values, so DIV written from 15 to 16 may act as N = 24.
     - high
     - Multi-bit fields are held and announced by a toggle, the other domain copies the
       whole field, and N is checked again on clk_ref.
     - Logic bench case r16_random_sync, with every synchronizer given a random extra
       cycle and DIV written while enabled: only written values of N are ever used.
   * - R17
     - The control path (V-to-I amplifier, mirror, the ring's supply node) is modelled
       nowhere; a pole below 31 MHz breaks 42 deg.
     - high
     - The pole is measured from a 10 mV vctrl step on the ring at each corner and used
       in the models, model/loop.py and the settling run's fitted oscillator.
     - bench/control_path.py (82, 60 and 116 MHz near lock at tt, ss and ff). The model
       bench fits it at each corner and its margins include it.
   * - R18
     - A count whose done never comes hangs the sequencer in search with cal_fail low.
     - high
     - Every count has a clk_ref timeout 16 reference cycles after its window, read as a
       count of zero, and a zero count ends the search in cal_fail.
     - Logic bench case r18_dead_ring: cal_fail 2.7 us after the search starts, STATUS
       readable.
   * - R19
     - up and upb drive five pfet_01v8_lvt switch units of 1/0.35 um, dn and dnb five
       nfet units of 0.42/0.15 um, 5.6 times less gate. up rises 17 ps late at tt and
       23 ps at ss (34 ps at ss, 1.15 V), as much as the static phase error's margin with
       mismatch. The pump rows were measured with gate dummies that cells/cp.sch did not
       hold.
     - high
     - Each of up, upb, dn and dnb drives one set of up and one set of down switch gates,
       through the gate dummies M54 to M57, and the detector's output chain is widened to
       that load (output inverters three units, the rest of the chain two). The dummies'
       shorted channels sit on the replica's source nodes, which hold the switch sources'
       bias with no path into out: on the switches' own source nodes they doubled the
       detector and pump's gain near lock (doc/notes/cp-gain-near-lock.md).
     - ``make pump-skew`` on the schematic: every skew from 0.55 to 1.15 V within 1.78 ps
       at tt, ss and ff (largest at ff, 0.85 V, rising edges). The pump rows were measured
       again on the committed netlist (R20).
   * - R20
     - Up switches carry about 7 to 12 fC of channel charge, down switches about 3 fC,
       and how it splits into the output moves with vctrl and with the extracted
       capacitance of up_drain and down_drain. Extracting the drawn pump moved the
       zero-charge offset at tt, 1.15 V from -5 to -26 ps, and with the drawn detector one
       ss mismatch sample reached 112 ps. A 4 um2 replica unit gives about 3 % of current
       sigma, 30 ps at 3 sigma over a 330 ps reset pulse.
     - high
     - The down switches have the up switches' gate (W 1 um, L 0.35 um), so equal
       channel charge near the window centre. Source and replica source units of 9 um²,
       sink and replica sink units of 7 um² (a current sigma of about 2.8 % against 4.7 %
       by hand), and the pump current 87.5 uA, which keeps the loop's gain near lock. The
       reset path is widened, so the pulse is 230, 296 and 180 ps at tt, ss and ff, the
       shortest 171 ps against the overlap row's 150 ps. The counters drive fb through a
       buffer as fast as the reference's edge (44, 55 and 41 ps), which moved the loop's
       static offset from up to -46 ps to the pump bench's figure.
     - Pump bench on the schematic (``signoff sim signoff/pll.toml pump --corner c``),
       fb through a copy of the counters' output stage: static phase error 11.1, 11.6 and
       9.2 ps nominal, and the worst of the eight mismatch samples 22.1, 25.5 and 17.7 ps
       at tt, ss and ff, under the 30 ps aim. The extracted detector and pump are not run
       yet (signoff/pending, layout_in_loop).
   * - R21
     - The phase buffer's first stage (2.6/3.0 um at L 0.15) has about 8.3 mV of threshold
       sigma, so its delay sigma is 1.2 to 1.4 ps, and the worst adjacent spacing of
       eight samples is 6.84, 7.36 and 6.16 ps at tt, ss and ff.
     - high
     - First stage 7/7.5 um and second stage 9/5.2 um (pfet/nfet), sized from each
       device's share of the delay sigma: 0.72/0.71 ps at tt against 1.05/1.03 ps before
       (``bench/phase_buffer.py --sensitivity``). The ring runs 3.4 to 9.4 % slower at
       vmid, and the bands stay as they are, since the tuning rows and the 12 % step still
       hold (doc/notes/phase_buffer-mismatch.md).
     - phase_spacing_mismatch at every corner: worst of eight samples 4.46, 4.68 and
       3.73 ps at tt, ss and ff on the schematic (``signoff sim signoff/pll.toml phases
       --corner c --samples 8``).
   * - R22
     - A band plate whose switch is open floats: the ring node's swing pulls it about
       0.5 V below vss, forward-biasing the switch's junction, and it settles over tens of
       microseconds. The ring drifts +0.16 % in its first 0.36 us, so the band search's
       1 us trials count another ring than the one that locks; the benches hid it with
       initial conditions.
     - medium-high
     - Each plate has a hold of its own, a minimum nfet_01v8_lvt from the plate to its
       ring node gated by the band bit: a set bit opens the switch to vss and joins the
       capacitor's plates, a clear bit closes the switch and opens the hold. A resistor
       was not used: 0.5 Mohm to vmid from 32 plates pulls vmid's 5.5 kohm divider by
       about 0.3 V, 250 kohm to the plate's own node draws 83 uA in band 0, and the kit's
       res_xhigh_po took 57 % more CPU (doc/notes/ring-band-plates.md). The benches'
       initial conditions on the plates are gone.
     - Drift row of the project's own, band_plate_drift (bench/ring_drift.sp, bands 0
       and 15 a run each, from a plain operating point): 0.00053 and 0.00046 % at tt, 0.0021 and 0.0019 % at ss, 0.00004 and 0.00032 %
       at ff (bands 0 and 15) against 0.02 %, in the clean-clone CI of commit 972904b. The floating plates
       missed it in band 15 at every corner (0.057, 0.090 and 0.037 %).
   * - R23
     - The model's detector and pump delivered I times the pulse width with equal delays,
       so the loop's ten-cycle comparison rested on two static offsets found apart and on
       a near-lock gain that the model did not have. The pump's gate dummies, the drawn
       pump and a faster detector reset each took it from 8.7 to 26 % of a 50 ps step,
       and the ten transistor cycles drift by up to 15 ps of their own.
     - high
     - The fit measures the net charge per reference cycle against the feedback offset
       at 0.55, 0.85 and 1.15 V and the lock point (bench/pump_charge.sp), and the models
       carry it: separate up and down delays, and each pulse pair brought to the
       measured charge at its width difference. The comparison takes the offsets as
       they are and prints its own floor; the ten cycles start 200 ps from the
       zero-charge offset so that the floor stays under 5 %.
     - The fit's charge check (charge_error_fc and charge_error_pct, model and loop
       benches, every corner), and loop.model_error_pct with model_floor_pct beside it
       (doc/notes/loop-model-agreement.md, which records the design run with the pump's
       gate dummies).
   * - R24
     - The V-to-I amplifier adds about 42 nV/rtHz referred to vctrl, against 8 from the
       filter's R2: 6.5 of the 7.0 ps estimate at tt and 7.8 of the 8.3 ps at ss, over the
       8 ps stretch.
     - medium (limit met, stretch missed)
     - Lower the amplifier's input-referred noise: more tail current, longer loads and
       mirrors, a smaller output mirror ratio. Not built yet (signoff/pending, vtoi_noise).
     - Jitter bench, share by source at every corner.
   * - R25
     - pll_ctrl clocks its feedback counter, reference monitor and three synchronizers on
       fb, and the only fb was the detector's, from the counters' buffer sized for about
       18 fF. Joined as drawn, the logic's clock root and route (30 fF or more) slow the
       detector's edge towards the former NOR's 153 to 183 ps, about 20 ps of static phase
       error at tt and 30 ps at ss.
     - high
     - The counters drive fb (detector only) and fb_logic from buffers of their own:
       fb_nor drives a minimum inverter and a 4.0/2.0 um one into fb_logic beside the fb
       chain. pll_core has an fb_logic port, and the models clock pll_ctrl on fb_logic.
       The pump and loop benches load fb_logic with a sky130_fd_sc_hd__clkbuf_4 input and
       50 fF of route, and their copy of the counters' output stage carries the branch
       (doc/notes/divider-fb-logic.md).
     - Pump and loop benches print fb's 20 to 80 % rise at the detector (45.6, 53.7 and 39.6 ps in the pump bench and 45.2, 52.8 and 35.8 ps in the loop
       bench's probe at tt, ss and ff; static phase error 11.1, 11.4 and 9.4 ps nominal and
       at most 22.1, 25.6 and 17.6 ps over eight mismatch samples, clean-clone CI of commit
       972904b).
       With and without the fb_logic load, in design runs of the pump bench, the rise
       moved by at most 0.01 ps and the static phase error by at most 0.06 ps at every
       corner.
   * - R26
     - The ten transistor cycles drifted by 5.3, 10.0 and 11.5 ps at tt, ss and ff that
       their control voltage did not explain, and the comparison's floor stood at 3.19,
       5.15 and 6.69 % of the step. At ff with passives high the tuning bench's operating
       point fell back to ngspice's transient one, and band 15 read 1058 MHz at 1.15 V
       against 1250 MHz, with nothing printed.
     - medium
     - Every ring bench reads the ring gate filter (prf against pr) at each operating
       point, runs a start over 1 mV again with prf at pr, and fails if it is still over
       (bench/bias_filter.py). The ring's start itself pulls prf 0.8 to 1 mV below pr,
       through the mirror's gate-drain capacitance, and that kick decays over some 6 us;
       the loop bench starts prf lifted by the kick measured at each control voltage, so
       that it sits at its running value, and prints its offset at the first and last
       judged cycle (doc/notes/bias-filter-start.md). The floating plates are held (R22).
     - Loop bench: prf's offset from its running value at the first judged cycle 0.012, 0.0001
       and 0.012 mV at tt, ss and ff, the ten cycles' drift -1.3, -1.0 and 3.6 ps, their
       floor 0.98, 0.66 and 2.62 % and model_error_pct 1.65, 0.82 and 1.28 % (settling
       run 3.07, 1.55 and 3.62 %), clean-clone CI of commit 972904b. Tuning bench at ff with passives high: band 15 at 1.15 V
       1249.4 MHz and overlap 30.99 % after one rerun from a start 54.08 mV off
       (``python3 bench/crossings.py --crossing ff_passives_high --bench tuning``).
   * - R27
     - Claims that the netlists did not bear out: seven tap dummies of 1.95 um of gate
       against the prescaler's 10.1 um clock input, where the plan says gate for gate; the
       pump note's sink width and dummy places; the pump's spur and mismatch tables from
       the pump before its repairs; units said to be four times larger that are 2.25 and
       3.5 times by gate area.
     - low
     - spice/tap_dummy.spice holds the prescaler's four clock devices, three of each,
       for taps 1 to 7 and for every bench that builds the ring's loads. The pump notes,
       the spur note's tables and the README were brought to cells/cp.sch (sink units
       W 3.5 um, dummies on replica_up and replica_down).
     - Phases bench nominal: spacing error 0.10, 0.15 and 0.11 ps at tt, ss and ff, at most 4.07, 4.51 and
       3.63 ps over eight mismatch samples (clean-clone CI of commit 972904b). Pump bench nominal on the committed pump
       (doc/notes/cp-spur-phase-error.md).
