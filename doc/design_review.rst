Design review
=============

The plan was read before any design work by reviewers who had only the specification and the plan. Each
finding below came with a failing case worked through the plan's own numbers. The plan was then changed, and
no limit was eased. A second reading of the plan and the specification added the cases S1 to S6. Each row
names the test or run that covers it, and says so where that test does not exist yet.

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
     - Row static_phase_error (pump bench with mismatch, not built yet). The PFD bench measured 423, 598
       and 308 ps of on-time at tt, slow and fast, and the CPI bench 1.4% worst UP/DN mismatch over 10
       samples at tt.
   * - R2
     - A gain window of plus or minus 20% reached the 5 MHz bandwidth row, and Cp left out the varactor
       and wire on vprop.
     - serious
     - Cp counts every capacitance on vprop. The calibration aims at K = 0.95 and sets a 4-bit icp in 6%
       steps, for a linear residual of 15%.
     - Rows bandwidth_low, bandwidth_high and peaking (model, not built yet).
   * - R3
     - A divider released on a falling edge of ref puts its first fb edge 2.5 ns from the compared edge,
       which takes 1.56 us to settle.
     - serious
     - The divider is released on a rising edge of ref, and the PFD is enabled on the falling edge after
       it.
     - The loop bench prints the release latency: 219, 398 and 101 ps at tt, slow and fast. With one
       oscillator cycle added, slow exceeds the plan's 400 ps, and stays open in the pending list. Rows
       wake_agreement and relock (not built yet).
   * - R4
     - A 5-compare search ends up to a band step plus a count from the target, so vint must move 0.41 V,
       and band overlap at slow fell to 17%.
     - serious
     - Kvi of 160 MHz/V over the vint window, and a sixth compare that keeps the nearer of two bands.
     - Row band_overlap (VCO bench, every corner). Row coldstart (model, not built yet).
   * - R5
     - With the oscillator or divider stopped, the first search window never returned, and a standby
       taken mid-window left a stale count.
     - serious
     - A free-running Gray counter on fb100, windows as differences of samples, a 32-cycle stopped-clock
       check, and the first window after wake discarded.
     - Logic bench cases (logic not built yet).
   * - R6
     - A standby taken when SEARCH ends skipped CLOSE, so vint stayed at vmid and lock never reached 10 ps.
     - serious
     - Standby is taken only from LOCKING or LOCKED.
     - Logic bench case (logic not built yet).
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
     - Row coldstart (model, not built yet).
   * - R10
     - Peaking at the low end of the gain window is 1.34 to 1.38 dB, above the plan's 1.2 dB.
     - minor
     - The plan budgets 1.4 dB at that end.
     - Row peaking (model, not built yet).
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
     - Logic bench (logic not built yet).
   * - S3
     - No state turned the core clock on. Following lock, it came 13 us after wake, and following the
       oscillator it sent search bands to the cores.
     - serious
     - out_en is defined in every state, off through calibration, and on at 1.5 us after wake, with a
       clk_valid flag of the same timing.
     - Logic bench (logic not built yet).
   * - S4
     - The bias row allows 5 us to start, and BIAS left after 2 us, so a slow bias could make the first
       band decision wrong.
     - serious
     - BIAS waits 8 us. The bias bench measured 0.60 to 0.94 us at tt, slow and fast.
     - Row bias_startup (bias bench). Logic bench (logic not built yet).
   * - S5
     - A search restarted from LOCKED ran with the proportional path closed, which can hold lock alone,
       so neighbouring bands read alike and the gain read low.
     - serious
     - Every restart passes through START, which turns the pumps off, holds vint and presets it to vmid.
     - Logic bench case comparing a change of N with a cold start (logic not built yet).
   * - S6
     - OUTDIV's enable was not retimed, so standby could cut a 200 ps core-clock pulse to 50 ps.
     - serious
     - OUTDIV retimes en on the core clock, so the spine stops low and restarts with whole pulses, and
       vco_en falls one cycle after out_en.
     - Row core_clock_runts (out bench, every corner). The vco_en order is in the logic (not built yet).
