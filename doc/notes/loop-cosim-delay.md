# Settling run stopped at a reference corner with the timing check's delay

## Failure

In the CI run of commit c0245c2 the loop bench at typical failed: its settling run stopped at 486.476 ns with "timestep too small" on the supply branch and "XSPICE time is behind vtime" from the cosimulated logic, so it gave 59 reference edges of 64 and lock_typical, lock_corners, power and model_agreement had no value at typical. The run's d_cosim delay was the timing check's 266.3 ps at typical. The loop benches at slow and fast (421.3 and 179.5 ps) ran through.

## Cause

The stop lies on a corner of the reference source (the start of a falling edge at 486.4758 ns), the same kind of stop as in doc/notes/loop-cosim-clock.md, where time steps landed within rounding of source corners. The deck is deterministic: a hand rerun of the stopped deck from the CI run's folder stopped at the same time. Which event of the logic met that corner was not traced.

## Fix

The decks move the d_cosim delay 0.3 of the 2.5 ps step (0.75 ps) above the timing figure (benches/loopdeck.py, DELAY_NUDGE), as the source corners are moved off the step grid. Hand reruns of the stopped settling deck with the delay 0.75 ps and 1.1 ps longer ran all 64 cycles, and so did the slow and fast settling decks of the same CI run with 0.75 ps added. The open and transistor runs with the nudged delay were run only by the CI run that follows this note.
