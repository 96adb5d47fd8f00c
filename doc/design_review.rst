Design review
=============

The plan was read before any design work by reviewers who had only the specification and the plan. Each
finding below came with a failing case worked through the plan's own numbers. The plan was then changed, and
no limit was eased. A second reading of the plan and the specification added the cases S1 to S6, and a third
added L1 to L5. The review of the first closed loop on transistors added T1 and T2, and a run of its phase transfer T3. Each row names the test or
run that covers it, and says so where that test does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The static-error budget took 150 ps of pump on-time. Both pumps stay on for the whole reset loop
       (NAND, delay, RESET_B to Q of the kit flip-flop), 0.40 to 0.45 ns at tt and 0.55 to 0.65 ns at slow,
       so 5% of Ii mismatch gives 33 to 37 ps at slow.
     - serious
     - The budget uses the on-time at each corner. The integral pump matches UP to DN at its output with a
       replica-bias amplifier, within 2% from 0.35 to 0.85 V.
     - Row static_phase_error (pump bench with 10 mismatch samples). The PFD bench measured 423, 598
       and 308 ps of on-time at tt, slow and fast, and the CPI bench 1.4% worst UP/DN mismatch over 10
       samples at tt.
   * - R2
     - A gain window of plus or minus 20% reached the 5 MHz bandwidth row, and Cp left out the varactor
       and wire on vprop.
     - serious
     - Cp counts every capacitance on vprop. The calibration aims at K = 0.95 and sets a 4-bit icp in 6%
       steps, for a linear residual of 15%.
     - Rows bandwidth_low, bandwidth_high and peaking (model bench).
   * - R3
     - A divider released on a falling edge of ref puts its first fb edge 2.5 ns from the compared edge,
       which takes 1.56 us to settle.
     - serious
     - The divider is released on a rising edge of ref, and the PFD is enabled on the falling edge after
       it.
     - The first loop bench measured a release latency of 219, 398 and 101 ps at tt, slow and fast, and the
       four-stage fb driver adds about 89 ps at slow. The model bench measures it at each corner and the
       relock row carries it. Row wake_agreement (not built yet).
   * - R4
     - A 5-compare search ends up to a band step plus a count from the target, so vint must move 0.41 V,
       and band overlap at slow fell to 17%.
     - serious
     - Kvi of 160 MHz/V over the vint window, and a sixth compare that keeps the nearer of two bands.
     - Row band_overlap (VCO bench, every corner). Row coldstart (model bench). Logic bench case
       band_range_ends.
   * - R5
     - With the oscillator or divider stopped, the first search window never returned, and a standby
       taken mid-window left a stale count.
     - serious
     - A free-running Gray counter on fb100, windows as differences of samples, a 32-cycle stopped-clock
       check, and the first window after wake discarded.
     - Logic bench cases calibration_without_clock and standby_and_wake.
   * - R6
     - A standby taken when SEARCH ends skipped CLOSE, so vint stayed at vmid and lock never reached 10 ps.
     - serious
     - Standby is taken only from LOCKED, a rule that L1 later narrowed from LOCKING or LOCKED.
     - Logic bench case standby_held_from_reset.
   * - R7
     - A transistor run through the whole relock would take about 27 minutes and still end before the
       slow tail.
     - serious
     - The wake bench runs 10 reference cycles after the release on transistors, and the model carries
       the settling.
     - Row wake_agreement (not built yet). CI prints the CPU time of every bench.
   * - R8
     - Current-steering pumps draw their current all the time, about 1.7 mW against 0.4 mW.
     - minor
     - The power budget counts 1.7 mW for the pumps.
     - Row power (loop bench at tt).
   * - R9
     - Four 256-cycle windows take 10.24 us, not 5 us, before lock is asserted.
     - minor
     - The cold-start budget is corrected to about 142 us.
     - Row coldstart (model bench, the RTL's cold start against the model).
   * - R10
     - Peaking at the low end of the gain window is 1.34 to 1.38 dB, above the plan's 1.2 dB.
     - minor
     - The plan budgets 1.4 dB at that end.
     - Row peaking (model bench).
   * - S1
     - A band chosen at one temperature runs out of fine range at another. Measured at the slow corner, the
       oscillator fed from the bias block moved about 115 MHz from -40 to 125 C at fixed band and vint,
       so vint ran to a rail.
     - serious
     - Part of the oscillator's tail current comes from a flat V/R loop, and vvar falls 0.64 mV/K. The
       drift from -40 to 125 C is now 2 to 6 MHz. A start at 27 C still moves 17.8 to 20.1 MHz.
     - Rows drift_low and drift_high (drift bench, every corner, band kept from each of -40, 27 and
       125 C at the other two). The 27 C start at tt needs 0.856 V and stays open in the pending list.
   * - S2
     - One count in a 256-cycle window is 19.5 MHz at the oscillator, so a loop slipping cycles at the
       end of vint's range keeps lock, and a steady error of 2 or 3 counts leaves LOCKING for ever.
     - serious
     - Lock detection keeps a running phase count across windows and drops lock when it moves by more
       than 2. LOCKING times out after 64 windows and restarts.
     - Logic bench cases slipping_loop and locking_timeout.
   * - S3
     - No state turned the core clock on. Following lock, it came 13 us after wake, and following the
       oscillator it sent search bands to the cores.
     - serious
     - out_en is defined in every state, off through calibration, and on at 1.5 us after wake, with a
       clk_valid flag of the same timing.
     - Logic bench case standby_and_wake: out_en and clk_valid 150 clk100 cycles after wake.
   * - S4
     - The bias row allows 5 us to start, and BIAS left after 2 us, so a slow bias could make the first
       band decision wrong.
     - serious
     - BIAS waits 8 us. The bias bench measured 0.60 to 0.94 us at tt, slow and fast.
     - Row bias_startup (bias bench). Logic bench case bias_wait: BIAS lasts 800 clk100 cycles.
   * - S5
     - A search restarted from LOCKED ran with the proportional path closed, which can hold lock alone,
       so neighbouring bands read alike and the gain read low.
     - serious
     - Every restart passes through START, which turns the pumps off, holds vint and presets it to vmid.
     - Logic bench case write_n_in_locked, which compares a change of N with a cold start.
   * - S6
     - OUTDIV's enable was not retimed, so standby could cut a 200 ps core-clock pulse to 50 ps.
     - serious
     - OUTDIV retimes en on the core clock, so the spine stops low and restarts with whole pulses, and
       vco_en falls one cycle after out_en.
     - Row core_clock_runts (out bench, every corner). The logic bench case standby_and_wake checks that vco_en falls one cycle after out_en.
   * - L1
     - standby_req held from reset was taken in LOCKING's first cycle, with vint where GAIN left it, so
       WAKE raised clk_valid 1.5 us after wake on a loop that was up to 58.5 MHz from lock.
     - serious
     - Standby is taken only from LOCKED, and GAIN presets vint to vmid again before CLOSE.
     - Logic bench case standby_held_from_reset, which also found that clk_valid rose for one cycle on the
       way into STANDBY. The fault ctrl_standby_in_locking is caught by it.
   * - L2
     - A settling run that stops on a small change can stop at the overshoot's turning point, 200 to 250 ns
       after the step, where the error is still 6 to 7.5 ps from its final value.
     - serious
     - The settling run lasts a fixed 300 reference cycles and prints the drift of its last 20. The lock
       rows read it, and the transistor run's figures have names of their own.
     - Rows lock_start, lock_tt and lock (loop bench, settling run).
   * - L3
     - The step-response agreement can't see the integral path: halving or doubling fz moves the 60 ps step
       response by at most 10.6% of the step.
     - serious
     - A row of the project's own holds the slow time constant fitted to the settling run's tail within 10%
       of the model's.
     - Row loop_tau (loop bench), open in the pending list.
   * - L4
     - CTRL reaches STANDBY only through LOCKED, so a wake run on transistors would first simulate BIAS's
       8 us, about 11 CPU-hours.
     - serious
     - The wake bench's test wrapper starts CTRL in STANDBY by initial assignments.
     - Row wake_agreement (wake bench, not built yet).
   * - L5
     - 2% of UP/DN mismatch over the 0.65 ns on-time at slow is 13 ps, above the 10 ps of row pump_offset.
     - serious
     - The integral pump's nominal match is budgeted at 1.2% at slow, and the pump_offset bench drives
       pulses as long as the PFD's on-time.
     - Row static_phase_error (pump bench). Row pump_offset (drawn pumps, not built yet).
   * - T1
     - The tail filter was not resonant at 2f0: at the pair's balanced point it peaked at 12.0 GHz, and in
       the running oscillator the 2f0 swing at the common source still rose as the coil grew.
     - serious
     - The filter coil was swept in the running oscillator and set to 1.04 nH (10.06 to 10.18 GHz).
       The phase-noise estimate then showed the tail current's low-frequency noise dominating, and the
       mirror gate got a 7 kHz filter.
     - Row vco_phase_noise (model bench). doc/phase_noise_vco.png shows the estimate by source with the
       filter as built and detuned.
   * - T2
     - The closed transistor run ended while vint still moved, -27 ps at slow after 60 cycles.
     - serious
     - The two runs of the simulation plan. The slow corner's error was traced to the PFD's fb path, whose
       slower edge put it 18 ps behind ref, and the divider got a four-stage fb driver.
     - Rows lock and loop_count, loop_sign, loop_iterations (loop bench).
   * - T3
     - Pump gains from the first cycles after a step of the error put the model at 4.2 MHz where the
       transistor loop ran near 5.
     - serious
     - Gains from held errors, Rp 18.8 kohm, Ci 42 pF.
     - Row loop_transfer (loop bench).
