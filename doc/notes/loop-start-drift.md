# loop: closed run started while the divider still drifted

## 1. Failure

The first loop bench run that required the divided period to hold 32 tank periods within 0.3 ps before the step stopped after its open run at slow (`signoff sim signoff/clockgen.toml loop --corner slow`, schematic). The divided periods ending 17.1 and 25.1 ns after the last lead-in edge exceeded 32 tank periods by 2.97 and 0.33 ps, and the open run of three cycles ended before the next divided edge. The earlier bench started its closed run on the first divided edge more than 9 ns after the lead-in, 9.06 ns at slow, where the review had found a first-cycle drift of 3.47 ps and a first error of 7.2 ps.

## 2. Cause

The divider's delay keeps growing after the tank starts, while the bias and the tank amplitude settle. At slow the excess fell about ninefold a divided cycle (2.97 ps, then 0.33 ps), so the third divided edge after the lead-in is the first one that meets the limit. A fixed warm-up of 9 ns only skipped the first cycle.

## 3. Fix

The open run now runs four cycles after its lead-in, and the closed run starts on the first divided edge after the warm-up whose period in the open run drifts under 0.3 ps. The bench prints that drift and the closed run's first error (loop.start_drift_ps and loop.start_error_ps) and fails when either limit is missed. The closed run's own drift before the step is printed beside them (loop.closed_drift_ps), but it is not judged, because the aligned reference's kickback moves its divided edges by up to 0.5 ps (0.354 ps at slow against 0.020 ps in the open run at the preset codes).
