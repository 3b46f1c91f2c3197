# Band steps not learned where the reset register is far off

## Failure

The model bench's drift sweep at slow (`signoff sim signoff/clockgen.toml model --corner slow` on commit c648b88, with the output-delay change of eab1141 in the working tree) left edges 0, 1 and 2 unlearned: their second crossings peaked at 3,991, 3,994 and 2,436 ps with 2,630, 3,474 and 1,114 cycles out of lock, where the budget is 30 ps. Edge 3 peaked at 32.2 ps. The first crossings of edges 0 to 3 peaked at 2.1 to 4.0 ns, as expected of reset registers: the slow table steps 101, 104, 89 and 94 units over those edges, where the registers reset to the typical table's 166, 177, 132 and 140.

## Cause

A step over an edge whose register is 43 to 73 units off at slow throws the loop out of lock, through the slew or the frequency state, and the first form of the learning rule abandoned the learning on entry to either state. The edges that most needed learning were the ones never learned.

## Fix

The learning stays open through a slew or a frequency state and is taken once the loop is back in tracking with its mean loaded; another band step or a loss of lock while summing still abandons it (commit 2929ee8; doc/logic.md, section 3.5). This follows the architecture's rule, which asks only for the mean once the loop is back in tracking. A replay of the same run folders then learned all 14 edges, and the slow run of commit eab1141 gave second crossings of 6.8 to 32.2 ps with no cycle out of lock; the slow run of commit 7bb42f0, whose output delay is 0.075 of a cycle against 0.063 with the reset-gated lines, gives 7.7 to 49.4 ps. tests/test_sampled_loop.py learns two edges through a slew with registers more than 40 units off.

A drift that goes on through the excursion moves the learned step with it: with the model test's drift of half the tracking slew, edge 7 was learned 9 units low after 1,246 cycles out of lock.

## A register for both directions

Edge 3's second crossing at slow then still peaked at 49.4 ps against 30 (commit 7bb42f0; 32.2 ps at the shorter output delay of eab1141). Its register, learned on the step up as 96 units, serves the step down. At slow the steps over that edge are 99.1 units up (from code 240 of band 3) and 88.0 down (from code 15 of band 4), an asymmetry of 11.2 units where every other edge at slow is within 4, because band 4's fine span at slow is 106.8 MHz against band 3's 95.3 MHz (the model bench's band runs). The learned value lies 3 units under the step up, from the drift during the learning, and 8 units over the step down. The acquisition after the step worked that off at 1/4 unit a cycle, about 30 cycles. One register cannot hold both directions of such an edge, and a register per direction would start the second crossing from an unlearned reset value.

While lock is held through a step over a learned edge, the acquisition integral now steps 1/2 unit (commit 0d7e1f7; doc/logic.md, sections 3.2 and 3.9). The slow run of that commit gives second crossings of 6.4 to 18.4 ps with no cycle out of lock, edge 3 at 16.7 ps, and the logic bench's learned step peaks at 9.57 ps against 7.16 before. Cold start, the start grid and the band-edge drift at slow are unchanged (6.752 us, 31 cycles, 17.3 ps), because no learned step happens in them.

Recorded attempts, each at slow: the first learning rule, 3,994 ps worst and four edges over the budget; learning kept open through the excursion, 32.2 ps and one edge over (eab1141), 49.4 ps at the present output delay (7bb42f0); the doubled acquisition integral after a learned step, 18.4 ps and none over (0d7e1f7). The band spans that make edge 3 asymmetric at slow belong to the core, which the core's layout issue redraws.

## Typical and fast

The CI run of commit c0245c2, whose model is that of 0d7e1f7, ran the sweep at every corner. Slow gives 18.4 ps at worst. Typ misses at edge 5, 282.5 ps with 177 cycles out of lock: that edge was never learned, because after its first step, with the register 15 units off, the loop came back to tracking with its word still short and a run of 32 equal decisions ended tracking while the word was being summed, which abandons the learning. Fast misses at edges 4, 10 and 1 (203.8, 60.0 and 30.8 ps), learned 10, 6 and 9 units under the band table's steps after first crossings of 570 to 3,130 cycles out of lock, through which the sweep's drift went on. A transcription-only trial that summed only once lock was set again did not learn edge 5 at typ either, and raised slow's edge 3 to 34.5 ps; it was not kept.

Both misses grow from long first crossings, and those come from the reset values: the 14 registers reset to a typical band table from before the strips were re-placed for R31, 51 to 73 units off the present tables at edges 0 and 1 and 10 to 20 units elsewhere. Reset values from the present typical table would shorten every first crossing; that change, which moves the logic bench's typical cases with it, is not built yet (signoff/pending, drift_budget).
