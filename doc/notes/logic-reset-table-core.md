# Reset registers from the typical table of the mid-rail core

## Failure

The core with open band strips resting near mid-rail, lead resistors and wider band switches (working tree of 2026-12-22) steps 1.26 to 1.78 % a band at typ, against 1.12 to 1.37 % before, while the fine unit hardly moved (`signoff sim signoff/clockgen.toml osc --corner typ`, schematic). The reset registers still came from the typical table of the earlier core, so BAND_STEP_0 and BAND_STEP_1 (109 and 112) lay 22 and 26 % under the new steps of 140 and 152 units, outside the ±20 % that the frequency state is built to ride out.

With the reset values taken again from the new typical table, the learned-step case of the logic bench lost its meaning. Its reset register over edge 4 became 111 units, the slow table's own step. Moved by its own rule to edge 5 of the slow table of the same core, the largest register error of the edges whose two directions differ by under 3 units, the case failed. The register lies 23 units under the step, the first crossing stayed out of lock for 247 cycles with a peak |e| of 336.7 ps, nothing was learned, and the second crossing peaked at 350.7 ps (`python3 benches/logic.py learned_step_edge5`, logic and model only).

## Cause

The learning writes a step only when the loop is back in tracking within 126 cycles of it (design review, section 8, R63). A first step 23 units off rings for longer than that, as edges 9 and 12 at slow did before this change. On the new core the slow corner's steps over edges 4, 5, 8, 9 and 12 lie 20 to 37 units above the typical table's, so the reset registers there are 15 to 25 % low and those edges cannot be learned on their first crossing.

## Fix

The typical table is taken from the band runs of the osc bench at typ and the proportional ratio from the model bench's gain deck (0.2982 / 0.6746 MHz), as before. The reset values are FINE_GAIN 3,681 and steps of 88 to 152 units ("Loop logic", section 4.1). The learned-step case now uses the slow table of the same core and edge 7, whose register lies 13 units under its step of 122.7 up and 124.0 down. It passes with BAND_STEP_7 learned as 122 and a second crossing that peaks at 9.4 ps with lock held. Edge 5 and the other slow edges far from their reset registers remain in the model bench's drift sweep ("Sampled loop model", section 3).

## Miss at slow from the typical steps

From the reset registers the model bench at slow misses cold_start, with a worst start of 13.680 µs against 10 µs (band 8, start −2500 ps, 7 of the 16 starts from band 8 over 10 µs), where the same starts with slow's own band steps take at most 8.968 µs (`signoff sim signoff/clockgen.toml model --corner slow` and a model-only rerun of band 8 on a copy of the working tree of 2026-12-22). Fast meets it at 7.056 µs. The slow corner's steps over edges 4 to 13 lie 15 to 25 % above the typical table's, past the −20 % that the frequency state rides out, while a step register set high is ridden out easily (fast passes with registers up to 50 % high).

## Attempts at the reset steps

The model was run alone on the parameter sets that the model bench measured (slow and fast on the mid-rail core with the band switch delays, typ from the model bench of the ISF work, working tree of 2026-12-22), with 16 start phases from every band and FINE_GAIN 3,681, for three other choices of the reset steps. The script was a scratch script outside the repository.

| Reset steps | typ (µs) | slow (µs) | fast (µs) |
|---|---|---|---|
| typical table (kept) | 6.41 | 13.44 (12 over 10 µs) | 6.92 |
| mean of the slow and fast steps | not run | 11.83 (20 over 10 µs) | 7.17 |
| 0.65 of the slow step and 0.35 of the fast step | not run | 10.80 (13 over 10 µs) | 7.70 |
| largest of the typ, slow and fast steps | 7.01 | 8.97 | 5.43 |

The last choice (140, 157, 120, 116, 148, 147, 119, 123, 116, 116, 106, 112, 110 and 102 units) meets cold_start at every corner in the model, but it was not kept. With it the pre-layout timing check missed setup at slow by 0.191 ns (path loop_filter.state[0] to fseg_q[0], the same logic with other reset flops), the logic bench's multiband_band14_to_4_spacing1 case settled in 10.904 µs, and the closed-loop stream with seed 9 no longer learned a step, because registers set far over a corner's step hold the loop out of lock past the learning's deadline (edges 5 and 7 of the fast table stayed out for 868 and 260 cycles).

## Still open

cold_start at slow is on the pending list with these attempts. The spread of the band steps between corners, up to 151 units at slow against 98 at fast over edge 4, is larger than one reset table and the frequency state's ±20 % can span. The strip lengths are to be placed again for the mid-rail core, so that the steps come back to the budget of 1.0 to 1.4 % and closer together across corners.
