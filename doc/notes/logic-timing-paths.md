# logic: setup paths of the revision-4 logic at 125 MHz

## 1. Failure

The pre-layout timing check (`make timing`, benches/timing.py, commit 9805605, RTL of cb6c319) gave a worst setup slack of -6.211 ns at slow, -2.407 ns at typical and -0.266 ns at fast against the 8 ns period, with 163 failing endpoints at slow and 46 at fast. The logic before revision 4 gave -33.378 ns at slow and -9.745 ns at fast in the same check. Hold, recovery and removal slack are positive at every corner.

## 2. Cause

The code-line flops are loaded from therm_decode of the next-state codes, so the whole next-state computation of the integral word, the sum with the slew offset and dither and the thermometer decode lie in one cycle (integral_word to fseg, prop and funit, -6.2 to -5.2 ns at slow). The decision, captured on the falling edge, selects the word before that sum and decode, so its half cycle holds them too (decision to fseg[12], -0.266 ns at fast). The other failing groups at slow are the divider step (divisor to remainder, -4.93 ns), the word's own update (integral_word to integral_word, -3.97 ns), the mean (mean_period to mean_remainder, -3.17 ns), the frequency monitor's Gray-to-binary chain, difference and comparison into flag_count (-1.73 ns) and smaller misses from integral_word into the divider's operands and the band-step registers (-0.58 to -0.02 ns).

## 3. Fix

Made in commits e859dba and 2929ee8. `make timing` on the RTL of 2929ee8 (delay file of ef5c70d) gave a worst setup slack of +0.812 ns at slow, +1.939 ns at typical and +2.630 ns at fast, on the RTL of 3c83bfc, whose lines pass a reset gate (doc/notes/logic-reset-lines.md), +0.225, +1.599 and +2.407 ns (delay file of 7bb42f0), and on the RTL of 0d7e1f7, with two more word candidates for the doubled acquisition step, +0.377, +1.877 and +2.570 ns (delay file of 746b777), so the check passes. The changes, each against the group it failed:

- Code lines: loop_filter computes the next state once for each of the four captured (decision, fd) pairs from registered state, and decodes the fine and proportional lines of each candidate ahead; the captured pair only selects one candidate's lines at the flop inputs. The integral word's candidates (held, steps of 1, 4 and 16/64 up and down, landed, recentred, mean) are formed from registered state, with their threshold flags registered a cycle ahead for band search. Each candidate's dither comes from the modulator's next accumulator.
- Divider: two quotient bits a cycle instead of four, so the quotient is ready ten cycles after the slip and band search takes it twelve edges after it. The landing restarts the slip interval (R43), so the longer wait costs only the time to the correction.
- Mean at the shift: three division stages of 5, 5 and 4 bits after the registered sum, so the mean is loaded on the fourth edge after the shift edge with the integral held on the edges before. The ramp's cycles are counted from that load, because a ramp that ran through the wait left a case of the model's start grid (start +20 ps, 1 unit slow, no output delay) out of lock after 31 equal decisions.
- Jumps: one band every other cycle, the comparison with the next step register in one cycle and the step in the next. The capped rest that a jump puts into the word is registered in the comparing cycle: with the slew's end-band rule of 2929ee8 added, the path from the jump budget through the cap, the landed word, its bb step and the dither into the proportional lines missed slow by 0.089 ns.
- Frequency monitor: the Gray word is decoded by a parallel exclusive-or, and FREQ_FLAGS counts the registered flag a cycle later.

The worst paths left are the loop state into the fine lines at slow and the falling-edge fd capture into the jump's registered rest at typical and fast, a half-cycle path. The cost is 11,440 cells and 816 flops in 138,968 µm², against 5,833 cells and 763 flops in 85,200 µm² before.
