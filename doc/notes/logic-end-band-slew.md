# Slew toward a target near the rail of an end band

## Failure

The logic bench's case range_end_band0_code5 (a cold start from band 2 to code 5 of band 0, start error -2.5 ns) settled 12.0 us after reset release against the limit of 10 us, on the RTL of c648b88 (`signoff sim signoff/clockgen.toml logic`; logic.failures = 1). The same case had settled at cycle 357 on the RTL of 6de1617. The transcription gives the same run cycle by cycle.

## Cause

The end band's rule of R33 lets the frequency state end with the word anywhere inside the rails, so the word can sit 20 to 50 units from the target. Here the frequency state ended at cycle 227 with the word at 52, acquisition drifted the phase past 2 ns, and the slew took the short way down with bb at 1. The offset of 48 units was clipped at code 0, only 5 units below the target, so the phase moved about 4.7 ps a cycle: the slew ran into its 511-cycle time-out, and a second one took another 500 cycles. The architecture's premise that the short way has at least 15 units of room holds only inside the thresholds. With the quotient's new latency the run differs from the one on 6de1617, which happened to avoid the crawl.

## Fix

In an end band, when the short way has less room than the offset, the slew takes the long way (commit 2929ee8; doc/logic.md, sections 3.2 and 3.9). The long way passes the bb change at 4 ns with fd high, which does not end the slew. The case then settles at cycle 851 and all 75 cases pass. A change that sent acquisition to the frequency state when fd rose after a run longer than HOLD_RUN was also tried in the transcription alone: it settled the case at cycle 634 but raised the worst of the 240 model cold starts at typical from 7.40 to 7.88 us, and was not kept.
