# Typical settling run started with a slew from a lead-in decision

## Failure

In the CI run of commit abb975d the loop bench at typical failed: the settling run ran all its cycles, but e did not hold within 5 ps of its final mean over the last 24 of 64 cycles, so lock_typical, lock_corners, power and model_agreement had no value at typical. The run started at -88 ps after one cycle of slew, and the pull-in from there left the loop in tracking only at cycle 44. Slow and fast passed in the same run.

## Cause

Revision 4 registers hold_open at the logic's port, and hold_release was changed to mean "the first update reads the decision of this edge", releasing half a reference period ahead of the edge. The settling deck passed it the last lead-in edge, whose predecessor is only 2 ns earlier (LEAD_SPACING), so the release fell before that predecessor. The first update then read the decision of the lead-in edge before the last, where fd was high (the divided edge 2,024 ps late at typical). By the rule for a phase beyond 2 ns before the first sign change, acquisition went to the slew. Before the holds were registered, the first update read the last lead-in edge, whose phase error is a few picoseconds.

## Fix

hold_release takes the spacing from the edge before, and the settling deck gives it LEAD_SPACING (commit 5d25ea9; tests/test_loopdeck.py checks that the release falls between the two edges at both spacings). A hand rerun of the CI run's typical settling deck, with only the hold's release moved to the new time, starts at +23.4 ps and settles in 23 cycles. The whole CI run was not repeated on this commit.
