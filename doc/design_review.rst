Design review
=============

1. Findings of the plan review
------------------------------

The plan was reviewed before design by reviewers with no part in it, working concrete cases by reading and
calculation. The table below keeps each finding with its failing case, severity, fix and the test or run that
covers it. Severity "blocks" names a row the fault would fail; "degrades" a margin.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sampling div250 beside div125 gives a rotation count that sums to zero for every slip, so band search
       never gets a consistent drift.
     - blocks cold_start
     - tspc_dffn retimes div125 on the falling edge of div250 (div125q, a quarter period later) for the fd
       flop, and freq_detect decodes the Gray quadrant.
     - div bench prints div125q_lag_ns; loop bench prints div125q_lag_ns in the loop deck; the unit bench
       of freq_detect (tests/rtl) checks slips of both signs. The logic-bench slip cases at 0.1, 0.5, 1 and
       4 % and cold_start from four bands away are planned with the model.
   * - R2
     - Lock qualification of 32 quiet cycles and the acquisition limit cycle push settling past 40 cycles.
     - blocks lock_typical, lock_corners
     - Shift after 12 quiet cycles at the next sign change, proportional step 8 to 3 to 1, lock status after
       32 quiet cycles, loss of lock after 32 equal decisions in tracking.
     - loop bench, settle_cycles at every corner; gear unit bench in tests/rtl. The logic-bench case from
       +-20 ps with offsets is planned with the model.
   * - R3
     - A skewed div125_b, or the logic's tap on div125 alone, moves the decision point by 12 to 28 ps.
     - blocks static_phase_error, lock rows
     - q and qb of tspc_div2 from one node through matched paths, tap buffer with a matched dummy, phase error
       and offset both defined at the flop's pins.
     - bbpd bench (refbuf and the real last stage with the tap load); div bench prints skew_ps.
   * - R4
     - A 5 ps time step slows the tank by 1,316 ppm, which sets the start frequency by numerics.
     - blocks lock rows, model_agreement
     - 1.25 ps maximum step for every run that sets codes or gains and for loop runs, 2.5 ps for band tables,
       preset codes measured in the loop deck with the loop held open.
     - osc bench prints the preset frequency at 2.5 and 1.25 ps; loop bench prints start_error_units.
   * - R5
     - The whole transistor loop needs about 400,000 steps for 64 cycles, far over 30 minutes a corner.
     - blocks CI
     - The two-run form at every corner, and `make loop-full` for the whole transistor loop at typical.
     - loop bench at every corner in CI; `make loop-full`, whose state is kept in doc/loop_full.md.
   * - R6
     - Coplanar band strips reach too little coupling, and strip loss at 125 C shrinks the range below 4.10 GHz.
     - blocks band_cover_high
     - TopMetal1 strips beneath the conductors, band range budgeted at each corner, pass-gate on-resistance
       under a tenth of the strip loop's, start-up sized for the lossiest band.
     - band_cover_low, band_cover_high and band_overlap at every corner; osc bench prints Q and start-up per band.
   * - R7
     - Recentring to 128 after a band step lands up to 20 MHz off, which a tracking loop cannot follow.
     - degrades a margin
     - Recentre by the band step register, initialised from the band table; re-enter acquisition for one
       qualification period after a band step in tracking.
     - band_search unit bench (tests/rtl) checks the recentre by the register. The model case and the
       logic-bench case of a slow drift across a band edge are planned.
   * - R8
     - 256 units of 0.30 MHz cover less than 1.5 band steps of 60 MHz, 22 % overlap.
     - degrades band_overlap
     - Fine unit 0.35 to 0.45 MHz and band step 1.0 to 1.4 %.
     - band_overlap at every corner.
   * - R9
     - The duty-cycle terms summed to exactly the limit.
     - degrades duty_cycle
     - Terms of 0.3, 1.0 and 0.7 %, and a correction loop as its own block if the first cut misses.
     - duty_cycle with 16 samples at three corners.
   * - R10
     - NMOS input pairs fed from the 0.6 V tank common mode keep 0.1 to 0.2 V of tail headroom at slow.
     - degrades divider and duty margins
     - cml_div2 and rx_amp inputs AC-coupled through kit MIM capacitors with their own bias.
     - divider_max_input and divider_min_input at every corner; duty_cycle at slow.

2. Cases of the second review
-----------------------------

A second reading of the plan found three more cases. Each is kept below with its state in this design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - State
   * - S1
     - The frequency monitor's window starts at reset, so a cold start or relock that slipped a few counts
       ends its first window with a difference of 3 or more and flags a loop that is already locked.
     - The monitor restarts its window and count on entry to tracking and discards any earlier window.
       monitor_false includes a cold start and a relock with slips.
     - Not built yet. The rule stands in the logic datasheet's planned modules and monitor_false is pending.
   * - S2
     - Closed band strips return their current through a vss node of no length, although the Moebius point
       and a strip's far end can be millimetres apart, so the band step is overstated.
     - The strip current's return is part of the stated ring geometry and of the ladder.
     - Fixed. Each strip is a pair of lanes, one under each conductor, bridged at the far end, and the
       ladder carries both lanes with their own R and L, so every band step includes the return
       (oscillator datasheet, section 5). Covered by band_cover_low, band_cover_high and band_overlap.
   * - S3
     - In the tracking gear the ten-cycle phase-step run cannot tell a dead or reversed loop from a working
       one within the 20 % agreement limit.
     - The transistor run and its model counterpart hold the acquisition gear for the phase step, and the
       bench fails when the correction has the wrong sign.
     - Fixed in the loop bench: hold_acquisition is set in the transistor run, and the bench exits with an
       error when the step is corrected in the wrong direction.
