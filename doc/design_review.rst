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
     - Built. freq_monitor restarts its window on every cycle outside tracking. The logic bench's locked run
       of 100,000 cycles reads every window (monitor_false), and its cold starts and closed-loop offset cases
       relock without a flag.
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

3. Findings of the first transistor loop review
-----------------------------------------------

The first transistor design (every leaf block, the loop logic and the two-run loop bench) was read again by
reviewers with no part in it, one with a cycle-level model of the loop, and a whole sign-off run of the same
revision was kept. A second reading of the revised loop states followed (R24 to R28). The table below keeps each
finding with its fix and its state in this design. Findings whose fix is not built yet name the row that stays
pending until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - State and coverage
   * - R11
     - The Icarus shim passes an edge between the bridge thresholds as x, so every register was clocked twice,
       and a step landing on a source corner stopped ngspice with "timestep too small".
     - blocks every loop row
     - The logic runs under Verilator (vlnggen) in a wrapper of one 20-bit input vector and four 32-bit output
       ports. Every corner of a bench source sits off the step grid by its own fraction of a step.
     - Built. tests/test_cosim.py checks all 128 output lines in order on a known pattern;
       tests/test_loopdeck.py checks the corners off the grid; the loop bench's settling and transistor runs.
   * - R12
     - The gear shift lands at the peak of the acquisition triangle with the word up to one unit off, which a
       tracking loop cannot hold.
     - blocks lock_typical, lock_corners
     - Load the mean of the words at the last two sign changes at the shift, integral step 4/64 in the ramp,
       settling run started within one fine unit of the target.
     - Built, with the mean taken over the last limit-cycle period instead of two sign changes (L1 below).
       tb_gear (tests/rtl); tests/test_sampled_loop.py runs the start grid in the model; the loop bench prints
       start_error_units and settle_cycles.
   * - R13
     - Pull-in from an arbitrary phase and a fixed frequency step per slip take 1,400 to 2,300 cycles.
     - blocks cold_start
     - Frequency state correcting by the slip interval, slew state toward the short side.
     - Built (loop_filter). tb_gear checks the interval correction, its cap and the slew; the model bench's
       cold start from every band and 16 phases at every corner (model.coldstart_us); the logic bench's cold
       starts.
   * - R14
     - One band-step register for every band edge swings the phase by nanoseconds after a band step.
     - degrades R7's margin
     - Fourteen step registers loaded from the band table.
     - Built (regfile, band_search), reset from the typical band table and written by the benches with the
       measured steps. The model bench's drift across every band edge (model.drift_worst_ps); the logic
       bench's 28 drift cases.
   * - R15
     - A target in a gap between bands searches for ever.
     - blocks calibration_failure
     - A step that reverses the previous one before lock holds the band and sets cal_fail.
     - Built (band_search). tb_band_search checks the reversal; the logic bench's gap case gives
       logic.noband_flagged, and its range cases flag both ends.
   * - R16
     - Outputs are unknown until the first clock edge, and an unknown decision zeroes the integral word.
     - blocks reset_known
     - Reset asserted from power-up, outputs checked before the first edge, unknown inputs stop the bench.
     - Built. The outputs follow rst_n as a level, and freq_detect reports an unknown decision as an error.
       The reset bench (reset.unknown_outputs) and every logic-bench case check the outputs before the first
       edge.
   * - R17
     - A one-unit sigma-delta dither doubles the tracking limit cycle.
     - degrades random_jitter
     - Half-unit dither on the proportional bank.
     - Built (sigma_delta, 0 to 2 half-units on the proportional code); tb_sigma_delta checks the mean. The
       model bench's jitter run carries the dither, and model.rj_dither_ps is 0.45 ps at typical and 0.50 ps
       at fast within model.rj_ps of 0.59 and 0.63 ps (model, doc/model.md section 5).
   * - R18
     - The output duty cycle reaches 57.8 % at ss, 1.14 V and -40 C.
     - blocks duty_cycle_cold
     - Duty-cycle correction or a differential chain, and a temperature share in the bias.
     - Built. rx_dcc sets the output driver's level, the predriver is self-biased, and the bias cell adds a
       share to ibias_rx that falls with temperature. duty_cycle_cold is 49.40 to 51.87 % over 16 samples at
       ss, 1.14 V, -40 C (rx bench, schematic, doc/output.md).
   * - R19
     - Open band-strip ports swing to -0.54 V, so open pass gates conduct.
     - degrades ring_q and start-up
     - Keep the open ports above -0.3 V and take Q per band on the loaded tank.
     - Built with R30 below. The osc bench prints each band's open strip ends, open-switch current and Q on
       the loaded tank, and takes the lossiest band from that Q (doc/notes/osc-strip-port-swing.md).
   * - R20
     - The ring ladder has no generator, and its resistance rests on an assumed current path.
     - degrades ring_q
     - A committed generator solving the cross-section for R and L.
     - Built. model/ring_ladder.py (make ring) writes swo_ring.sp from the geometry, with R and L from a
       filament solution of the cross-section at 4 GHz, strips open and closed. The conductors are now 18 um
       apart on a 4.81 mm ring. tests/test_ring_cross_section.py; ring_q 11.51 at typical (osc bench,
       doc/notes/osc-ring-resistance.md).
   * - R21
     - div125 and div125_b come through unlike paths (-7.9 and +10.0 ps skew at slow).
     - degrades static_phase_error
     - q and qb from paths of one structure, bbpd samples at every corner.
     - Built. q and qb come through two equal inverting stages with cross-coupled pairs. The div bench gives
       skew_rise_ps and skew_fall_ps of -0.46 and 0.91 at typical, 0.27 and 0.36 at slow and 0.86 and -0.54
       at fast, and doc/detector.md holds the bbpd offsets over 32 samples at every corner
       (doc/notes/div-split-skew.md).
   * - R22
     - The transistor run clocks the logic from a bench source, retimes its inputs on an ideal clock and
       releases 54 mA into the ring from an initial condition.
     - degrades model_agreement
     - Clock the logic from the clock root with its load, drop the retiming flops, start the tank with a
       charge kick.
     - Built in every loop deck (doc/loop.md).
   * - R23
     - The loop bench cannot finish within an hour a corner, and the slow deck's operating point fails.
     - blocks every loop row and CI
     - One maximum step of 2.5 ps in every loop run, presets and fits made at that step, a start that
       converges, the Verilator logic.
     - Built. The operating point at slow converges with a 1 G node shunt (L4 below), and the bench prints
       each run's CPU time.
   * - R24
     - The slip interval was taken between any two fd changes, so a phase turning back across the boundary gave
       short intervals and capped corrections of the wrong sign.
     - blocks cold_start
     - 4 ns over the interval between slips of one direction; a reversed slip only restarts the interval.
     - Built (loop_filter). tb_gear checks a reversed slip; the logic bench's slip cases of both signs at 0.1,
       0.5, 1 and 4 %.
   * - R25
     - A loop could be stranded in a band that cannot hold the target.
     - blocks cold_start
     - Band search in every state, the frequency state left only with the word inside 15 to 240, and a word
       at a rail for 64 cycles in acquisition returns to the frequency state.
     - Built. The logic bench's rail and range cases; cold start from every band.
   * - R26
     - A slew the long way ends at the wrap, not at lock.
     - blocks cold_start
     - The slew goes the short way, clipped to the room left, and ends on a bb change with fd low.
     - Built. tb_gear checks the offset and the end; the logic bench's slew cases clipped at both rails.
   * - R27
     - The shift could come before the integral had moved.
     - blocks lock_typical at the edge of the start range
     - Quiet cycles counted only from the first sign change after entry.
     - Built with R12, covered as R12.
   * - R28
     - A band step in tracking went through the frequency and slew states.
     - degrades a margin
     - A band step in tracking returns to acquisition with the recentred word.
     - Built. tb_gear checks the return; the drift cases of the model bench and the logic bench.

4. Findings of the loop runs
----------------------------

Running the loop bench and the sampled model on this design showed the cases below, which the plan's reviews had
not. Each is kept with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the logic's codes taking effect 1.06 ns after the buffered reference edge, the shift of the plan's
       revision 3 came as late as cycle 41 at typical: a wound-up integral gives an acquisition limit cycle
       with runs of 3 and 5, and every run of 5 restarted the quiet count. The settling run then missed 40
       cycles, and the sampled model with that delay missed in 22 of 476 cases of an extended start grid.
     - blocks lock_typical, lock_corners
     - After a warm start or a slew, the integral is held in acquisition until the first sign change (at most
       16 cycles), a run of up to 5 is quiet, and the shift loads the mean over the last limit-cycle period of
       the integral word plus half the proportional code, so that the share of the frequency carried by an
       unequal limit cycle is kept.
     - tb_gear (tests/rtl); the model bench's start grid (model.grid_worst_cycles); the loop bench's
       settle_cycles (doc/notes/loop-gear-shift.md).
   * - L2
     - The first settling run with the Verilator logic read a slip at release from a quadrant read during
       the hold, and lowered the preset by eight units.
     - blocks lock_typical
     - freq_detect takes no quadrant read while the loop is not running as the previous one.
     - tb_freq_detect (tests/rtl); the loop bench's settling run (doc/notes/loop-bench-start.md).
   * - L3
     - The transistor run started 142 ps from lock at typical, one refbuf delay, and 243 ps at fast, one tank
       period, because the free-running divider locked to another tank cycle than in the open-loop run.
     - blocks the transistor run at every corner
     - Reference edges placed earlier by the measured refbuf delay, decks equal until the preset takes
       effect, and the start in lock one divided cycle after the divider's warm-up.
     - tests/test_loopdeck.py; the loop bench's step_error_ps and correction_sign_right
       (doc/notes/loop-bench-start.md).
   * - L4
     - The whole transistor deck's operating point fails at slow, because unclocked TSPC state nodes leak to
       mid-rail against the 10 G shunt.
     - blocks lock_corners at slow and CI time
     - A 1 G shunt in the loop decks. State keepers in tspc_div2 and tspc_dffn now hold the unclocked state,
       and the divider bench's operating point converges at slow; the loop decks' shunt was kept.
     - The loop bench at slow (doc/notes/loop-slow-operating-point.md, doc/notes/div-state-keeper.md).
   * - L5
     - A band step taken in acquisition after the frequency state left the phase 2.3 to 3.0 ns off, and the
       proportional path alone took 700 to 950 cycles to pull it in. Cold starts from bands 0, 1, 2 and 5 then
       locked after up to 11.1 us at typical (model, typical table).
     - blocks cold_start
     - The frequency state always ends in the slew, a band step taken in acquisition enters the slew with the
       recentred word, and acquisition enters the slew when fd is high before its first sign change. The
       model then gives 6.94 us at worst (doc/notes/loop-cold-start.md).
     - tb_gear and tb_band_search; the model bench's cold start at every corner; the logic bench's cold
       starts.
   * - L6
     - The frequency state lets through up to 33 units of residual error (31 ps a cycle). An integral held
       until the first sign change would then never resume, because the phase runs to the slip boundary
       with bb steady.
     - blocks cold_start
     - The pull-in hold applies only after a warm start or a slew and lasts at most 16 cycles, longer than
       the pull-in from 20 ps with one unit of error (about 7 cycles). Entries after a loss of lock or a band
       step integrate at once.
     - tb_gear; the model bench's cold start and grid.
   * - L7
     - A slew whose rate is cancelled by a residual error outside the frequency state's bound, for example after
       a band step with a mistaken step register, would never end.
     - degrades a margin
     - The slew returns to the frequency state after 511 cycles. The slowest legal slew, 45 ps a cycle against
       31 ps of residual from 4 ns, takes about 290 cycles.
     - tb_gear checks the slew; the time-out itself is run only in the logic bench's streams.
   * - L8
     - With the loop closed, a 0.5 % oscillator offset is corrected within a few hundred cycles: tracking is
       left on the run of 32 equal decisions, and the monitor restarts on the next entry to tracking, so it
       never flags. The monitor can only see an offset that the loop fails to correct.
     - affects how monitor_detect is measured
     - The detection cases hold the loop open from the offset, as a loop whose correction has failed, once one
       cycle after a window opens and once 540 cycles in, where the rest of the window gathers under 3
       counts. The same offsets with the loop closed must lock again without a flag.
     - The logic bench's monitor and offset_closed cases.
   * - L9
     - The loop bench's transistor run starts within about a picosecond of the detector's threshold, so the
       first two decisions of the model and of the transistors differed, and the model's step response then
       differed by 53 % at typical and 47 % at slow.
     - affects how model_agreement is measured
     - The model takes the transistor run's own decisions at the edges before the step, and the fit run
       measures the gain of single fine units apart from whole segments.
     - The loop bench's step_mismatch_pct at every corner (doc/notes/loop-model-agreement.md).

5. Findings of the review of the loop at three corners
------------------------------------------------------

The design that locked at three corners in the two-run form was read and run again by reviewers with no part in
it: one for the analog blocks, one that ran the model and the logic against cases of its own, one that ran the
loop bench's transistor run with other phase steps, and one for the logic's synthesis and the kit's flow. Their
findings are kept below with the fix and the state in this design. R31 to R34, R38 to R44 and R49 are fixes of
the logic and the model, built in revision 4 of the loop logic (doc/logic.md); each row names the tests and runs
that cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - State and coverage
   * - R29
     - The voltage-limited core moved about 1 GHz per volt of supply (4.0596, 4.0015 and 3.9410 GHz at 1.14,
       1.20 and 1.26 V in band 7 at typical).
     - degrades every loop row on a real supply
     - The pair gets its own supply port and a current-limited device fed from the bias cell, and the
       oscillator bench prints the pushing.
     - Built. swo_core has vdd_osc and a PMOS source of about 120 times ibias_osc (a new output of bias),
       held by a 1500/1 um diode and fed by an NMOS mirror behind an RC low-pass. The osc bench prints
       pushing_mhz_per_v: -294, -287 and -285 MHz/V at typ, slow and fast (revision 6502875), against the
       plan's 300 (doc/oscillator.md, section 7.4); -475 MHz/V at the fast, hot, low-supply crossing stays in
       signoff/pending. The first current-limited form crept for about 40 ns after its start and carried the
       bias cell's flicker into the tank's common mode; both are mended (doc/notes/loop-tank-creep.md,
       doc/notes/osc-common-mode-flicker.md).
   * - R30
     - Open strip ports swing to -0.56 V, so open pass gates conduct, the on-resistance is 0.12 to 0.30 of
       the strip loop's, and the bench's gate current did not follow the transient.
     - degrades ring_q, start-up, Q per band and cold_start
     - A floating NMOS across both lane ends of each strip, its terminals biased through rppd from the
       inverted band driver, sized to the solved loop resistance, and the gate current read as a branch
       current.
     - Built. swo_ring brings bwaK and bwbK of every strip to the core. The worst open strip end is 0.849 V
       and the worst open switch carries 2.51 uA at fast (osc bench at revision f6d6bfc); each switch is 0.08 of
       its loop. Strip pull-downs on each switch's gate close a band within a reference cycle
       (doc/notes/osc-band-switch-settling.md). The current comes
       from a 0 V source in each switch's source leg, with known-answer cases in tests/test_osc_measure.py.
   * - R31
     - Band steps of 0.53 % between equal strips, and one band a dwell, left the slow corner's worst cold start
       at 10.8 us.
     - blocks cold_start at slow
     - Strips placed for even steps on the solved ring, and multi-band steps in the frequency state.
     - Built. Strips: steps of 1.14 to 1.37 % at typ, 0.87 to 1.30 % at slow and 1.19 to 1.61 % at fast (osc
       bench). Logic: the slip quotient steps as many bands as it covers, one band every other cycle
       (tests/rtl/tb_gear.sv; the jump streams of tests/test_controller.py against the RTL). cold_start at slow
       is 6.752 us (model bench, schematic, `signoff sim signoff/clockgen.toml model --corner slow` on commit 0d7e1f7), and
       6.136, 6.752 and 6.520 us at typ, slow and fast in the CI run of commit c0245c2. The logic bench's six multi-band starts (band 0 and 14 to bands 10 and 4, band spacings 0.8 to 1.2)
       settle by cycle 920 (`signoff sim signoff/clockgen.toml logic` on commit 0d7e1f7).
   * - R32
     - Band-step registers were never learned, so a step in tracking off the typical corner landed up to 747 ps
       out and dropped the lock flag.
     - degrades the self-calibration and the lock flag
     - Each register learned from a single-band step in tracking with lock set, written back and readable; the
       lock bit held through a step over a learned edge.
     - Built (doc/logic.md, section 3.5; LEARNED at index 0x07). tests/rtl/tb_regfile.sv and the learning
       streams of tests/test_controller.py; tests/test_sampled_loop.py learns two edges in a drift and learns
       through a slew. The model bench's drift sweep over every edge and back from the reset registers prints
       the peak and the unlocked cycles of each edge's first and second crossing (model.drift_first_eKK_* and
       model.drift_second_eKK_*) at each corner. At slow (`signoff sim signoff/clockgen.toml model --corner slow` on commit 0d7e1f7) the second crossings peak at 6.4 to
       18.4 ps with no cycle unlocked. One register serves both directions of an edge, and the slow table's
       steps over edge 3 are 99.1 units up and 88.0 down, so before the acquisition integral was doubled
       while lock is held through a learned step, that edge peaked at 49.4 ps against the 30 ps budget
       (doc/notes/model-drift-learning.md). In the CI run of commit c0245c2 the second crossings miss the budget at typ
       (282.5 ps, edge 5 never learned) and fast (203.8 ps at worst, three edges): the registers reset to a typical
       table from before R31's strips, and the long first crossings that follow leave an edge unlearned or learned
       under its step; the miss is listed in signoff/pending (drift_budget). The logic bench's
       learned_step_edge3 case learns BAND_STEP_3 within 2 units and peaks at 9.57 ps on its
       second step (`signoff sim signoff/clockgen.toml logic` on commit 0d7e1f7).
   * - R33
     - A target in the outermost 15 codes of the range never locked.
     - blocks calibration at the range ends
     - The frequency state ends anywhere inside the rails in an end band.
     - Built, with R44. The logic bench's cases at codes 5 and 250 of bands 0 and 14 lock with cal_fail low
       (logic.range_end_flags = 0, `signoff sim signoff/clockgen.toml logic` on commit 0d7e1f7). The case at code 5 of band 0 then took 12.0 us because
       the slew's short way crawls near the rail; the slew in an end band takes the long way when the short way has
       less room than its offset (doc/logic.md, section 3.9), checked in tests/rtl/tb_gear.sv.
   * - R34
     - Lock was never qualified under a steady drift that the tracking gear follows.
     - degrades the lock flag
     - Lock on 32 cycles in tracking with fd low.
     - Built. tests/rtl/tb_gear.sv (lock 31 cycles after the shift, lock under runs of six); the logic bench's
       lock_under_drift_up and lock_under_drift_down at half the tracking slew set and hold lock
       (logic.drift_lock_low_cycles = 0, `signoff sim signoff/clockgen.toml logic` on commit 0d7e1f7).
   * - R35
     - The agreement figure compared two sums of \|e\|, and the model it checked was a special one.
     - blocks model_agreement as the specification means it
     - Compare corrections cycle by cycle, with the model of the model rows.
     - Built. loop.step_mismatch_pct is the rms of the difference of the corrections over the rms of the
       transistors' over eight cycles, with the band-table model and controller of the model bench, started
       from the same codes and first error (doc/loop.md, section 4). On revision 6cd7983 it gives 141.3, 68.0
       and 49.7 % at typ, slow and fast, missed from the first decision, which the model's detector offset
       sets apart from the loop's (doc/loop.md, section 6); the row stays in signoff/pending.
   * - R36
     - The jitter estimate dropped the tank's own noise and the common-mode path, assumed the logic output
       delay, left out the divider and missed 10 to 15 kHz.
     - degrades random_jitter
     - 4kT Re(Y) of the loaded tank, a common-mode ISF, the divider's share, the IP's own jitter apart from the
       reference floor, and the Welch integral from 10 kHz.
     - Built. model.rj_ps and model.rj_ip_ps by source (doc/model.md, section 5); the 1/f^2 case of
       tests/test_phase_noise.py. The output delay is the timing check's clock-to-code at each corner plus the
       gate path that the loop bench measured (benches/model_bench.py, output_delay_estimate), 0.075 of a
       cycle at slow; it is pre-layout until the flow's routed figures replace it (signoff/pending,
       jitter_output_delay).
   * - R37
     - At ss, 1.14 V and -40 C the detector's offset reached 11.1 ps and the divider stopped dividing at
       4.6 GHz.
     - blocks static_phase_error and divider_max_input there
     - Clock and data paths of one structure and four times the input area in sa_flop, a sharper div125, and a
       constant-swing bias for the CML stage.
     - Built. Kept as the rows static_phase_error_cold and divider_max_input_cold of signoff/clockgen.toml:
       -7.50 to 4.50 ps over 32 samples and 4.95 GHz there (doc/crossings.md).
   * - R38
     - The logic could not run at 125 MHz on the kit's cells: -21.0 ns of routed setup slack at slow, from a
       divider and a multiplier in one cycle and decisions that crossed the loop filter in half a cycle.
     - blocks the slack rows
     - Quotient computed ahead, mean over two cycles, next state for both decisions from registered state, hold
       inputs registered, the model changed with the RTL.
     - Built (doc/notes/logic-timing-paths.md). `make timing` (benches/timing.py, yosys and OpenSTA on the kit's
       Liberty, 5 % derate, 125 MHz, pre-layout) gives +0.377, +1.877 and +2.570 ns of setup slack at slow, typ and fast on this
       revision, and runs in CI with tests/test_timing.py. tests/test_controller.py compares model/controller.py
       with the RTL cycle by cycle, a random stream of 12,000 cycles among its cases. The routed slack rows come
       with the flow and stay in signoff/pending.
   * - R39
     - The codes reached the banks through logic, 1 to 5.4 ns after the clock, passing through other codes.
     - degrades lock_corners and model_agreement
     - Every line from a flop loaded with the next-state code and reset asynchronously; the decks' and the
       model's output delay set at each corner.
     - Built. The timing check prints the clock-to-code range, 0.303 to 0.421 ns at slow and 0.130 to 0.179 ns
       at fast, into benches/logic_delay.toml; the loop decks' d_cosim delay and the model bench's output delay
       read it at each corner (tests/test_loopdeck.py, tests/test_model_bench.py), and the model bench's
       settling grid runs at that delay (model.grid_worst_cycles 34, 31 and 30 at typ, slow and fast in the CI run of commit c0245c2, none failed; 31 at slow, `signoff sim signoff/clockgen.toml model --corner slow` on commit 0d7e1f7). tests/rtl/tb_stream.sv
       checks every line against the codes each cycle. Routed figures come with the flow.
   * - R40
     - The frequency monitor's counter ran on div_tap, an unconstrained second clock, and 15 flops used the
       falling edge.
     - degrades the flow rows
     - The clocks stated, and the crossing bounded in the constraints.
     - Built. doc/logic.md, section 1, states both clocks and the falling-edge flops; benches/timing_sta.tcl
       gives div_tap its own clock and bounds the crossing by set_max_delay of 4 ns each way with no hold check.
       The flow's constraint check comes with the flow.
   * - R41
     - A multi-band jump that overshot was flagged as a gap.
     - blocks cold_start
     - Before lock, cal_fail only when a step would reverse a step that was itself a reversal.
     - Built. tests/rtl/tb_band_search.sv (a first step back taken, a reversal of a reversal flagged); the logic
       bench's gap case still sets cal_fail (logic.noband_flagged = 1, `signoff sim signoff/clockgen.toml logic` on commit 0d7e1f7) and its multi-band starts
       lock without it.
   * - R42
     - Registers learned from unsettled steps were up to 17 units wrong.
     - degrades R32
     - Learn only from a single-band step in tracking with lock set, and clear an edge's learned bit on a step
       over it in any other state.
     - Built (doc/logic.md, section 3.5). tests/rtl/tb_regfile.sv checks a learned step written with its bit
       and the bit cleared by a step in another state; the learning stream of tests/test_controller.py learns a
       step in tracking against the RTL; the drift sweep's first and second crossings as in R32.
   * - R43
     - A late quotient made a second jump.
     - blocks cold_start with R38's pipeline
     - The slip interval restarts when a correction reaches the bank.
     - Built. tests/rtl/tb_gear.sv checks the quotient landing twelve edges after its slip, and that a slip of
       the same direction after the landing takes its bb step only and launches no quotient; cold_start as in
       R31.
   * - R44
     - Targets the end bands hold got cal_fail.
     - blocks R33's fix
     - In an end band a refused step sets no flag; cal_fail after 2,048 cycles in an end band without tracking.
     - Built. tests/rtl/tb_band_search.sv (no flag on a refused step at either end, cal_fail after 2,048
       cycles); the logic bench's four targets beyond the ends are flagged (logic.range_beyond_flagged =
       4, `signoff sim signoff/clockgen.toml logic` on commit 0d7e1f7) and its four end-band targets are not.
   * - R45
     - Over raw e a model with a proportional gain 25 % low scored 11.8 %.
     - blocks model_agreement as a test
     - Each run's correction is its e less the same run held open.
     - Built with R35. tests/test_loop_bench.py scores known gain, delay and start differences.
   * - R46
     - The slow corner's transistor run started while the divider's delay still grew, 7.2 ps from lock.
     - blocks model_agreement at slow
     - Start later, with the divided period's drift under 0.3 ps and \|e[0]\| under 1 ps, printed.
     - Built. loop.start_drift_ps and loop.start_error_ps, checked by the bench at every corner: 0.19, 0.09 and
       0.03 ps, and -0.49 ps at each, in the sign-off run of revision e32ed77.
   * - R47
     - The model lacked the shifts of div125's crossing with the reference's lead (kickback) and with a code
       change (feedthrough).
     - degrades model_agreement
     - Characterise both with the real divider output stage and carry them in the model.
     - Built. benches/shift.sp, run by the model and loop benches; the feedthrough from the two open runs
       (doc/notes/loop-preset-delay.md, doc/notes/bbpd-kickback.md).
   * - R48
     - The sign check compared codes moved by a decision taken before the step.
     - blocks the transistor run's sign figure
     - Code move from the step cycle's codes, the step edge's own decision of the step's sign, steps of both
       signs.
     - Built. One closed run steps the reference 20 ps later at cycle 1 and 20 ps earlier at cycle 9, and
       loop.correction_sign_right holds both; right at every corner in the sign-off run of revision e32ed77.
   * - R49
     - A held integral leaves acquisition deaf to a frequency error beyond the proportional path.
     - degrades lock and model_agreement
     - End the hold once a run of equal decisions exceeds what a start-range phase error gives.
     - Built (HOLD_RUN of 10, doc/logic.md, section 3.2). tests/rtl/tb_gear.sv; the model case of
       tests/test_sampled_loop.py with a 0.2 % reference step in acquisition, both signs, follows it with fd low
       in every cycle and locks, where a hold kept to the first sign change slips; the logic bench's
       pull_in_reference_step_up and _down do the same on the RTL (logic.pull_in_fd_high_cycles = 0,
       `signoff sim signoff/clockgen.toml logic` on commit 0d7e1f7).

6. Findings of the review of the self-calibrating loop as built
---------------------------------------------------------------

The loop after revision 4 of the logic was read and rerun by reviewers with no part in it, and revision 5 of the
plan was read again by one more. The findings on the logic, the model and their benches are kept below with the
fix and the state in this design; the findings on the detector and the core (R50 to R54, R61, R62 and R65) are
in section 7. The model figures name their run; no figure in this section comes
from a schematic or extracted run except where a row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R55
     - cold_start was judged with each corner's own registers. From the reset registers 71 of 240 starts at
       fast never left the frequency state, and FINE_GAIN 30 % high alone failed 109 of 240.
     - blocks cold_start at fast
     - The frequency state holds the bb integral and corrects the word by the slip quotient alone; a band
       step in acquisition enters the frequency state; a multi-band jump takes three quarters of the
       quotient while that covers a band; the reset values come from the present typical table (FINE_GAIN
       3,683). doc/notes/logic-cold-start-registers.md.
     - Built. The model bench's cold starts from the reset registers (the row) and with FINE_GAIN ±35 % and
       the steps ±20 %, alone and combined, at every corner (doc/model.md, section 3); the logic bench's
       cold cases from the reset registers; tests/rtl/tb_gear.sv.
   * - R56
     - Learning was closed by one drop out of tracking, a window could start while the word still moved, and
       clipped values were written; second crossings of 282.5 ps at typ and 203.8 ps at fast.
     - degrades the drift budget
     - A drop restarts the sum while the window can still end within 190 cycles of the step; a value is
       written only when the halves agree within a unit and it lies within 15 to 225; the acquisition
       integral doubles while a step is learned. doc/notes/logic-learning-drop.md.
     - Built. The model bench's drift sweep at every corner prints both crossings of every edge; the budget
       is met at typ and missed at two edges at slow and one at fast (signoff/pending, drift_budget);
       tests/test_sampled_loop.py learns within the deadline and not past it; the logic bench's
       learned_step_edge4.
   * - R57
     - The clock-to-code delay and the hold check left out the clock tree.
     - degrades lock_corners, model_agreement and the jitter estimate
     - The pre-layout check builds a fanout-8 tree of sg13g2_buf_8 on clk and div_tap, propagated; the bus
       inputs count from a leaf of it (doc/notes/logic-timing-bus-hold.md).
     - Built. `make timing` on commit c65eaa8: setup +0.377, +1.843 and +2.563 ns, hold +0.134, +0.160 and
       +0.122 ns, clock to code 1.129 to 1.376 ns at slow (doc/logic.md, section 6.1); the loop decks and
       the model bench read benches/logic_delay.toml. The flow's routed figures are still to come.
   * - R58
     - The pull-in case passed with a hold run three times too long.
     - degrades R49's test
     - The case bounds the cycle at which the word first moves (11) and the peak (450 ps), and its down case
       starts with the phase moving away from lock.
     - Built. pull_in_reference_step_up and _down; both fail with HOLD_RUN of 20 on a copy (doc/logic.md,
       section 6.2).
   * - R59
     - A held acquisition in an end band set cal_fail after 2,047 cycles.
     - degrades the hold_acquisition mode
     - The end-band count runs only while acquisition is not held. doc/notes/logic-end-band-hold.md.
     - Built. Stream cases of tests/test_controller.py: 2,200 held cycles in band 14 with cal_fail low, the
       time-out without a hold, and the time-out after a released hold.
   * - R60
     - A fraction of the correction with the 128-cycle exit unchanged handed over to a slew with 15 units of
       room.
     - blocks cold_start at slow
     - The slew takes the long way where the short way has less than the 33 units that the exit lets
       through, so the slew after the frequency state always has that room; the jump takes three quarters of
       the quotient; the register errors run in combination; the gap flag is bounded from the reset
       registers.
     - Built. The model bench's register-error starts; tests/rtl/tb_gear.sv (long way with 20 units, clipped
       with 40); the logic bench's gap case, flagged at cycle 156.
   * - R63
     - Learning kept open through a long drop would write the drift as part of the step.
     - degrades R56
     - The 190-cycle deadline of R56.
     - Built. tests/test_sampled_loop.py: at 0.6 times the typical spacing the first crossings stay out of
       lock for about 700 cycles and nothing is learned.
   * - R64
     - The pending clauses would park rows met today.
     - process
     - cold_start is met from the reset registers at every corner, so it was never listed as pending.
     - The model bench's cold_start at every corner in CI.
   * - S1
     - The lock bit set 31 cycles after the shift, counted on the next state.
     - degrades the lock rule
     - The count runs on the registered state, so the bit sets 32 cycles after the shift.
     - tests/rtl/tb_gear.sv (lock at cycle 46 with the shift at 14); the logic bench's lock_under_drift
       cases.
   * - S2
     - The RTL-against-model stream of 12,000 cycles never left band 7.
     - degrades the transcription's check
     - Two closed-loop streams of 14,000 and 15,500 cycles from the sampled loop, with band steps, a jump,
       learning, drops out of tracking and cal_fail, compared every cycle with the band-step registers.
     - tests/test_controller.py, which fails when a stream stops visiting any of these.
   * - S3
     - A target 1 % beyond the range, after a loss of lock, left the loop alternating between slew and
       acquisition for ever (found by the closed-loop stream's model runs).
     - blocks the calibration-failure flag
     - Two slips of one direction in acquisition, or fd high before the first sign change of an acquisition
       after a slew, enter the frequency state. doc/notes/logic-acquisition-strand.md.
     - The closed-loop streams of tests/test_controller.py; the logic bench's range cases.

7. Findings on the detector and the core
----------------------------------------

The same review found the faults below in the detector bench, the agreement run and the core, and the review of
revision 5 corrected the first form of their fixes (R61, R62). They were built after the self-calibration from
reset. Every figure names its run; all are schematic or model figures on the working tree of 2026-12-22, since no
layout exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R50
     - An open band switch's ends rested at vdd and swung about it, so gate to drain and drain to source of the
       sg13_lv switch reached 1.63 V at fast against the 1.32 V rating.
     - degrades reliability
     - The open ends rest near mid-rail: each strip's rppd pair is fed from its own inverter on a mid-rail node
       (vmid, an rppd divider held by MIM), and the gate drivers stay on vdd. The open ends then stay within
       0.25 to 1.04 V. Two devices that the new figure showed over the rating were mended as well: the bank
       drivers run from a rail 5 % under vdd (vbank), and cml_div2's clock pairs take a smaller coupling
       capacitor and a lower bias. doc/notes/osc-mid-rail-rest-drain.md, osc-bank-unit-oxide.md,
       div-clock-pair-oxide.md.
     - The project's row device_voltage (largest |Vgs|, |Vgd|, |Vds| or |Vgb| of the core and of cml_div2's
       clock pairs, every band, at most 1.32 V) at typ, slow and fast, and printed at the crossings by
       ``make crossings``. Largest figures before the two mends: core 1.263, 1.176 and 1.338 V and clock pairs
       1.379, 1.288 and 1.447 V; after them, core 1.222, 1.156 and 1.295 V (osc bench, build/bank/runs3) and
       clock pairs 1.115, 1.052 and 1.157 V (osc bench on the divider's copy).
   * - R51
     - swo_core.sp held 14 zero-volt sense sources, and the osc bench read the schematic's instances.
     - blocks core_layout
     - No probe element in the core. The pair's gm and the open switches' channel currents come from a schematic
       deck of their own, on a probed copy of the core; every row reads nets and ports that a drawn core keeps.
     - tests/test_osc_bench.py (the device table matches the netlist); LVS of the drawn core, to come.
   * - R52
     - No netlist carried the strips' lead resistance.
     - degrades start-up and band steps
     - Each strip end carries an estimated lead resistance (45 to 184 mΩ, TopMetal1 leads 20 µm wide to the
       middle of each switch's feed), and the switches were widened so that switch and leads stay at 0.09 of
       the strip loop.
     - The lossiest band's start-up gain at slow with the leads, 1.74 against the budget of 2.5 (osc bench,
       build/bank/runs3/slow), still in osc_budget on the pending list.
   * - R53
     - The detector bench fired one reference pulse from an operating point and read the latch before it had
       resolved, without the divider's real loads. It gave +1.50, +2.49 and +1.50 ps, while the settling runs
       sat near −7 ps.
     - degrades static_phase_error
     - The bench drives the flop as the loop does (the real last divider stage with its retiming flop, dummies
       and wire loads, the clock root with its buffer, two earlier reference edges at the same skew, bb read
       3.5 ns after the edge). The settling deck took the analog top's loads and the real stage's div125 edge,
       and its final means (−5.35, −5.78 and −3.43 ps) came within 0.6 ps of the bench's finer search
       (−4.78, −5.24 and −2.84 ps). On that bench the detector missed: −11.45 ps nominal at the slow, cold
       crossing. Eleven changes were tried (doc/notes/bbpd-edge-rate.md); the sense amplifier's tail of 22 µm
       brings the nominals to +1.44, +3.26, +2.02 and −2.39 ps. doc/notes/bbpd-loop-drive.md,
       bbpd-cold-offset.md.
     - static_phase_error and static_phase_error_cold, each missed by one of 32 samples (−1.79 to +11.48 ps at
       slow, −8.45 to +5.61 ps at the slow, cold crossing), on the pending list with their attempts; the loop
       bench prints the bench's offset beside the settling run's final mean.
   * - R54
     - The transistor run started between the model's threshold and its own, so one pre-step decision set the
       agreement figure (140.7 % at typ).
     - blocks model_agreement
     - The run starts 3 ps above the detector bench's offset; both runs' pre-step decisions are printed and the
       bench stops if they differ. The held-open correction takes the open run's divided periods after the start
       edge cycle by cycle, the last one held, and the model's preset band is anchored on the last of them.
       model_agreement is the worse of the two steps. doc/notes/loop-held-open-slip.md.
     - model_agreement at every corner. At typ with the former detector bench (+1.50 ps): later step 1.21 %,
       earlier step 134.2 %; replayed on the same records with the model's offset anywhere from −6 to
       −3.2 ps, 1.21 and 2.18 %.
   * - R61
     - A mid-rail rest from a shared divider would collapse under the closed strips' pull-downs, and an opening
       switch clears its swing more slowly.
     - degrades band steps and learning
     - The rest is fed through each strip's own inverter from vmid, so a closed strip draws nothing from it. The
       switching deck (benches/band_switch.sp) prints, for strip 0 opening and closing, the time to clear the
       swing, to settle within a fine unit and the phase-equivalent step delay; the model bench steps the band
       with that delay.
     - The model bench's switching figures at every corner. Opening clears the swing only after 17 to 32 ns
       and drives the ends to −0.37 V for a few nanoseconds, and with the delay every learned step's second
       crossing exceeds 30 ps; both are on the pending list (band_switch_opening, drift_budget).
   * - R62
     - A start within 1 ps of the bench's offset is a coin toss.
     - blocks model_agreement
     - A margin of 3 ps, larger than the 1 ps allowed between the bench's offset and the loop's own, and inside
       one acquisition step (3.6 ps at typ).
     - The loop bench's start checks (e[0] within 1 ps of its aim, the margin inside one acquisition step).
   * - R65
     - The ISF was measured on a tank whose period was still moving, with kicks 3.1 periods apart, which put a
       DC term of −24.6, −4.4 and +33.6 fs/fC into a symmetric core's differential ISF.
     - degrades random_jitter's estimate
     - An unkicked run of the same deck first; kicks start once its period holds within 0.05 ps, are spaced
       until the kicked period has returned within that, and are read against the unkicked run crossing by
       crossing. The DC term and second harmonic must stay within 2 % of the fundamental or the run fails.
       doc/notes/model-isf-settling.md.
     - The model bench's ISF figures: DC −0.017, −0.030 and −0.040 fs/fC, largest even term 0.32 to 0.52 % of
       the fundamental, phase noise at 1 MHz −112.1, −117.4 and −109.0 dBc/Hz at typ, slow and fast (model
       bench on the working tree, build/isf).
   * - S4
     - Band 7 at code 128 sat at 4.021 GHz at typ.
     - degrades the band budget
     - The fixed MIM load trimmed to 18.77 µm.
     - osc bench preset_2500fs_ghz 3.9998 GHz at typ (build/bank/runs3/typ).
   * - S5
     - The 5 µs bias_en lead rested on one typical run.
     - degrades start-up
     - A testbench run at every corner and the slow, cold crossing (``make enable-time``).
     - The source settles within 1 % 4.70 µs after bias_en at slow, the worst case, and 4.40 µs at the slow,
       cold crossing (doc/oscillator.md, section 7.7).
   * - S6
     - The mid-rail rest and the wider switches (R50, R52) moved the band steps, so the reset registers of the
       former typical table lay up to 40 units off, and the slow corner's steps over edges 4 to 13 lie 15 to
       25 % above the new typical table's.
     - blocks cold_start at slow
     - The reset values come from the new typical table (FINE_GAIN 3,681). Steps from the largest corner step
       met cold_start in the model but broke the logic's setup at slow and a logic case, so they were not kept.
       doc/notes/logic-reset-table-core.md.
     - cold_start at slow, 13.68 µs from the reset registers, on the pending list with its attempts; the strip
       lengths are to be placed again for the mid-rail core.
   * - S7
     - Read settled, wire counts 1 and 2 overlapped by about 10 % at ss, 1.14 V, −40 °C.
     - blocks band_overlap
     - Settled reading; fine units 0.15 µm long. doc/notes/osc-overlap-read-settled.md.
     - band_overlap_cold: 33.0 % (osc bench).
   * - S8
     - The 0.15 µm units' tank still settles after the start edge.
     - blocks model_agreement
     - The model follows the held-open path.
     - Slow 16.35 %; typ 29.23, fast 43.61 % (doc/notes/loop-agreement-settling-tank.md).
