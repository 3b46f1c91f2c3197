# model: a start-grid case past the rule's limit gave no figure

## 1. Failure

The model bench at fast on the filtered core (`signoff sim signoff/clockgen.toml model --corner fast`, parameters from the schematic, revision 6cd7983) stopped with "start grid: 1 of 102 cases give no figure, first start +20 ps, offset −2 ps, start frequency −1.000 units: settled never, shift at cycle 38". The bench's failure voided its cold_start and random_jitter figures at fast.

## 2. Cause

The grid judged each case over its first 64 cycles against the mean of cycles 40 to 63, and a case whose e left 5 ps of that mean at cycle 40 or later could not hold the 24 cycles that the rule asks, so it was reported as never settling. The case above stays in the acquisition gear's limit cycle of about ±9 ps until the gear shifts at cycle 38, and the tracking gear brings e within 5 ps of its later mean at cycle 42. The grid's margin was already thin: the worst case settled in 37 cycles at fast on revision a1d4179, and in 38 at typ and slow on this core. A replay of the model runs from the bench's own run folders with the fine unit and the proportional half-unit swapped between the two revisions' values (0.554 and 0.585 MHz, 0.243 and 0.226 MHz) moved that case between 38 cycles and the miss, so it hangs on the gear shift's timing and not on one parameter.

## 3. Fix

The grid now judges the first 128 cycles against the mean of cycles 104 to 127. The grid rule is unchanged: a case passes when it settles within 40 cycles, shifts gear and never loses lock. The replay on the same run folders gave the same worst cases at typ (37 cycles) and slow (38 cycles), and at fast the case above now settles in 42 cycles and counts as a grid failure (model.grid_failed = 1) with its figure. No specification row holds the grid; its miss at fast is listed in signoff/pending (model_grid). The gear-shift rule itself belongs to the logic's revision of the loop (design review R31 to R34, R38 to R44, R49).
