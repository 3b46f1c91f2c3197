# logic: setup paths of the revision-4 logic at 125 MHz

## 1. Failure

The pre-layout timing check (`make timing`, benches/timing.py, commit 9805605, RTL of cb6c319) gave a worst setup slack of -6.211 ns at slow, -2.407 ns at typical and -0.266 ns at fast against the 8 ns period, with 163 failing endpoints at slow and 46 at fast. The logic before revision 4 gave -33.378 ns at slow and -9.745 ns at fast in the same check. Hold, recovery and removal slack are positive at every corner.

## 2. Cause

The code-line flops are loaded from therm_decode of the next-state codes, so the whole next-state computation of the integral word, the sum with the slew offset and dither and the thermometer decode lie in one cycle (integral_word to fseg, prop and funit, -6.2 to -5.2 ns at slow). The decision, captured on the falling edge, selects the word before that sum and decode, so its half cycle holds them too (decision to fseg[12], -0.266 ns at fast). The other failing groups at slow are the divider step (divisor to remainder, -4.93 ns), the word's own update (integral_word to integral_word, -3.97 ns), the mean (mean_period to mean_remainder, -3.17 ns), the frequency monitor's Gray-to-binary chain, difference and comparison into flag_count (-1.73 ns) and smaller misses from integral_word into the divider's operands and the band-step registers (-0.58 to -0.02 ns).

## 3. Fix

Not made yet. The figures ask for the code lines of both decisions to be decoded from registered state, with the decision selecting at the flop inputs, and for the divider step, the word's update, the mean and the monitor's comparison to be split over more cycles.
