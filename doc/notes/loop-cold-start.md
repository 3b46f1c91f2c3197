# loop: cold start slowed by the phase left after a band step

## 1. Failure

With the frequency and slew states of the plan, cold starts from every band and 16 start phases locked after up to 11.1 us at typical, against the 10 us of cold_start, and 12 of the 240 starts missed. Every slow start came from a band far below the target (wire counts 0, 1, 2 and 5). From wire count 5 with the divided edge 3.5 ns early, the loop stepped to band 6, left the frequency state at cycle 223 with the word at 157, slewed, and entered acquisition at cycle 250. The target in band 6 lies at code 245, above the band-search threshold, so the word climbed in acquisition and stepped to band 7 at cycle 424 with the phase 3.0 ns off. Tracking followed only at cycle 1,382.

These figures come from the model (model/sampled_loop.py around model/controller.py, the typical band table of the oscillator datasheet and the typical loop parameters). No schematic or extracted run is behind them.

## 2. Cause

A band step keeps the frequency through the recentre but not the phase, which can lie anywhere within 4 ns of lock. In acquisition a bang-bang loop pulls a phase in at its proportional rate, about 3.8 ps a cycle, while the integral winds up against it, so a phase of 2 to 3 ns rang for 650 to 950 cycles before the shift. The same happened, more mildly, when the frequency state ended with fd low but the phase near 2 ns.

## 3. Fix

Three rules of loop_filter now hand a large phase to the slew state, which moves it about 45 ps a cycle the short way and ends on a change of bb with fd low.

1. The frequency state always ends in the slew. With the phase already near lock the slew ends on the next change of bb.
2. A band step taken in acquisition enters the slew with the recentred word. The slew offset starts on the cycle after the recentre, because its room is taken from the word.
3. Acquisition enters the slew when fd is high before the first sign change after entry, which catches a loss of lock that left the phase beyond 2 ns.

A band step in tracking still returns to acquisition directly, because the phase is then near lock. The warm start of the loop bench is not affected, since it starts within 20 ps and takes no band step.

With these rules the same model gives a worst cold start of 6.94 us at typical, with no start over 10 us. The model bench repeats the cold start at every corner with the band table and gains measured there (doc/model.md).
