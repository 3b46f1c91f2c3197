# loop: a working loop failed the code-move sign check

## 1. Failure

The sign check was rewritten to measure the code move from the step cycle's own codes. Run on the model's copy of the closed run (band 7, preset 143, first error −0.5 ps, the typical gains of tests/test_loop_bench.py), it failed a working loop: after the 20 ps later reference the codes sat at 139 units from cycle 1 and moved by 0 from the step cycle's codes, so the check read a dead loop.

## 2. Cause

The run starts within a picosecond of lock and below the detector's offset, so its first decision is bb = 1 and lowers the codes by the proportional step. A later reference makes e negative and bb = 1 again. In acquisition the proportional code follows the latest decision and the integral is held until the first sign change, so a step whose decision repeats the one before it moves no code.

## 3. Fix

The step edge's own decision must have the step's sign, the codes of the three cycles after the step must lie on the step's side of the preset, and they must not have moved back from the step cycle's codes. The closed run steps the reference 20 ps later at cycle 1 and 20 ps earlier at cycle 9, and both steps must pass. A loop frozen after its first cycle leaves its codes on one side of the preset and fails one of the two.
