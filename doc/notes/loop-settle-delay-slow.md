# loop: slow settling run stopped at a reference corner

## 1. Failure

In the sign-off run of commit 76976d7 (CI on a fresh clone, working tree of 2026-12-23) the loop bench at slow stopped: its settling run ended at 142.476 ns with "timestep too small" on the supply branch, so it gave 16 reference edges of 64 and lock_corners and model_agreement had no value at slow. Its d_cosim delay was 1.3763 ns, the timing check's 1.3755 ns and the nudge of 0.3 of a 2.5 ps step. The settling runs at typ and fast ran through.

## 2. Cause

The same kind of stop as in doc/notes/loop-cosim-delay.md. Hand reruns of the stopped deck from the run folder, changed only in the d_cosim delay, stopped at reference corners for 1.3763, 1.3765 and 1.3769 ns (at 142.5, 28.2 and 190.5 ns) and ran all 64 cycles for 1.3760, 1.3770 and 1.3780 ns. Gear integration also stopped (198.5 ns). Which event of the logic meets the corner was not traced, and no delay is known to be safe in general.

## 3. Fix

The nudge is 0.6 of a step (1.5 ps). Hand reruns of the settling decks of the same run with it (1.3770, 0.8727 and 0.5720 ns at slow, typ and fast) ran all 64 cycles. The open and transistor runs with this delay were run only by the CI run that follows this note.
