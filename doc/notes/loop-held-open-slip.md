# loop: held-open slip taken from the period that ends at the start edge

## 1. Failure

The transistors' correction subtracted a held-open run that slipped by one divided period a cycle, the period of the open run at the preset codes that ends at the start edge. In the CI run of commit 0591436 (loop bench, schematic) that period exceeded 8 ns by 0.42, −0.25 and −0.35 ps at typ, slow and fast, while the model's held-open slip was −0.12, −0.34 and −0.40 ps. step_later_mismatch_pct read 140.7, 68.8 and 48.0 %.

## 2. Cause

The period that ends at the start edge still carries the divider's start drift (0.19 ps at typ) and a tank that is still speeding up. The periods after it in the same open run fell short of 8 ns by 0.27, 0.51 and 0.59 ps at typ. The typical deck of that run, continued to 176.5 ns outside the bench (schematic), settled at 0.63 to 0.64 ps short from the fourth period after the start edge on. The one period held for every cycle therefore put 7.9 ps into the transistors' correction by cycle 8 and 16.3 ps by cycle 16.

## 3. Fix

The held-open run takes the slips cycle by cycle from the divided periods that follow the start edge in the open run at the preset codes, three at typ and slow and four at fast, and holds the last of them for the later cycles. Against the continued deck this leaves 0.19 ps by cycle 8 and 0.54 ps by cycle 16 at typ. The bench prints the one period at the start edge and the mean of the slips taken. Passed through the new subtraction, with the model anchored as in that run, the records of that CI run give 46.4, 51.6 and 43.4 % for the later reference's step and 28.2, 22.7 and 30.9 % for the earlier one's at typ, slow and fast. The rest comes from the first decision, which the two runs still took apart (doc/notes/loop-detector-offset.md).

## 4. Model's held-open slip

The model's band table was anchored on the open run's mean tank frequency from 18 ns, whose slip is −0.12 ps a cycle at typ against the transistors' −0.59 ps once the tank has settled. In the typical loop bench run of the working tree of 2026-12-22 (schematic) the two corrections agreed within 1.23 % after the later reference's step, yet the model's e ran 2.5 ps above the transistors' by cycle 6 and its decisions turned a cycle apart from them. The model's preset band is now anchored on the last divided period that the open run holds after the start edge, so both runs held open slip alike. The rerun of the same tree with it kept the model's e within 0.6 ps of the transistors' up to cycle 8 and gave 1.21 % after the later reference's step (doc/loop.md, sections 4 and 6).
