# loop: gear shift at the peak of the acquisition triangle

## 1. Failure

The loop logic shifted to tracking after 12 quiet cycles, counted from entry to acquisition, at the next sign change of bb, and kept the integral word as it stood. Around the sampled loop with typical gains (fine unit 0.47 MHz, proportional half-unit 0.235 MHz), that rule lost lock in 22 of the 102 cases of the start grid. The grid starts from the preset codes in acquisition with phase errors of +20 and −20 ps, detector offsets of 0, +2 and −2 ps, and start frequency errors from −1 to +1 fine unit in steps of 1/8. From −20 ps with no offset and no frequency error, the loop shifted at cycle 19 with the phase error at +9.2 ps and the integral word at 127.02 against a target of 128.0. It lost lock at cycle 50 and did not settle within 64 cycles.

These figures come from the model (`python3 -m model.sampled_loop`, which runs model/controller.py, a bit-exact copy of the logic, inside model/sampled_loop.py). No schematic or extracted run is behind them.

## 2. Cause

A sign change of bb marks a peak of the triangle that the integral word traces in acquisition, and that peak can lie up to one fine unit from the target. In tracking the proportional step corrects 0.47 ps a cycle, and one fine unit moves the phase 0.94 ps a cycle, so the tracking loop holds a word at most half a unit off. A word further off walks the phase until bb keeps one value for 32 cycles, which the logic takes as loss of lock, while the tracking integral step of 1/64 unit needs 32 cycles to remove half a unit.

Counting quiet cycles from entry also let the pull-in from a start error count toward the shift, because that pull-in is a run of four or fewer equal decisions and so is quiet.

## 3. Fix

The gear rule of loop_filter is now as below. Counting quiet cycles from the first sign change follows section 2 (Loop operation) of "Architecture of the 4 GHz standing-wave clock generator", revision 3. The rest goes beyond it and answers case L1 of "Design review", section 4: with the codes taking effect 1.06 ns after the buffered reference edge, a wound-up integral gave a limit cycle with runs of 3 and 5, and the shift came as late as cycle 41.

1. Quiet cycles are counted only from the first sign change after entry to acquisition. The first update after a load is never a sign change. A load, a band step or a loss of lock clears the flag that this sign change was seen. hold_acquisition forces the acquisition gear and clears the quiet count, but keeps the flag.
2. Until that first sign change, the integral step in acquisition is 0, because the pull-in from a phase error is not a frequency error.
3. A quiet cycle allows a run of up to 5 equal decisions (4 before). The shift still needs 12 quiet cycles and then a sign change.
4. On the shift edge, the integral word is loaded with the mean of the frequency code held through each cycle of the last two complete runs of decisions, which make one period of the limit cycle. The held code is the integral word plus 32 × (prop_code − 16), in 1/64 unit. The logic keeps the sum and the cycle count of the current run and the previous one, and forms the mean with a 16-entry table of 2^20/n. The mean is rounded to 1/64 unit and clipped to the word range.

The ramp is unchanged: the proportional step is 3 for eight cycles from the shift edge and 1 afterwards. The integral step is 4/64 unit for the seven ramp cycles and 1/64 unit afterwards.

The model and the logic agree cycle by cycle (tests/test_controller.py, Icarus) on a structured stream at seven presets, on two shifts whose mean is clipped at the ends of the word range, and on three random streams of 4,000 cycles. The structured stream now includes shifts on unequal runs, a held pull-in and hold_acquisition within a run. tb_gear checks the hold, runs of 5 and 6, and the loaded mean against its own sum of the held codes.

The sampled loop now has an output delay d of the logic as a fraction of a reference cycle. The phase step of cycle n is (1 − d) times that of the codes of cycle n plus d times that of the codes of cycle n − 1. The grid at d = 0.133 (1.06 ns) also has detector offsets of ±4 ps. The results are given below (model, `python3 -m model.sampled_loop`).

| Rule | Delay | Cases | Failed | Lost lock | Slowest passing case |
|---|---|---|---|---|---|
| Shift at the peak | 0 | 102 | 22 | 22 | 40 cycles from +20 ps, offset −2 ps, +0.75 unit |
| Shift at the peak | 0.133 | 170 | 38 | 31 | 39 cycles from +20 ps, offset −2 ps, +1 unit |
| Period mean (now) | 0 | 102 | 0 | 0 | 28 cycles from +20 ps, offset −2 ps, −0.75 unit |
| Period mean (now) | 0.133 | 170 | 0 | 0 | 34 cycles from +20 ps, offset −2 ps, −1 unit |

At d = 0, the case of section 1 now shifts at cycle 21 and settles after 22 cycles. The case previously listed as a miss (+20 ps, no offset, one unit fast) also shifts at cycle 21 and settles after 22 cycles. It is no longer listed.

## 4. Still open

A hand run of the same model covered a finer grid: start frequency errors from −1.5 to +1.5 units in steps of 1/32, with the start errors and offsets of each grid above.

| Rule | Delay | Cases | Failed | Lost lock | Slowest passing case |
|---|---|---|---|---|---|
| Shift at the peak | 0 | 582 | 122 | 120 | 40 cycles |
| Shift at the peak | 0.133 | 970 | 155 | 102 | 40 cycles |
| Period mean (now) | 0 | 582 | 1 | 1 | 35 cycles from −20 ps, no offset, +1.22 units |
| Period mean (now) | 0.133 | 970 | 0 | 0 | 40 cycles from +20 ps, offset −4 ps, −1.28 units |

The one loss, from +20 ps with an offset of +2 ps and 1.375 units fast, lies outside ±1 unit. At d = 0.133 the slowest case within ±1 unit settles after 34 cycles, a margin of 6, and beyond ±1 unit no margin is left.

The mean needs a multiplier of 23 by 22 bits. Synthesised alone with yosys to generic gates, loop_filter takes about 3,000 cells more with it than with a plain sum. No gate-level or timing run was made.

The output delay of the model weighs the phase steps of the old and new codes linearly. It applies the same delay to the fine and proportional codes.

Since these runs the logic has gained the frequency and slew states, the 14 band-step registers and the half-unit dither on the proportional bank (doc/logic.md). Two rules of this note changed with them. The integral is held through the pull-in only after a warm start or a slew, and for at most 16 cycles, because the frequency state lets through up to 33 units of error, under which a hold until the first sign change would never end. Slips no longer add a frequency term in acquisition. The start grid is now run by the model bench at every corner with the measured gains (model.grid_worst_cycles), and the logic bench checks the RTL against the transcription on every case (doc/model.md).
