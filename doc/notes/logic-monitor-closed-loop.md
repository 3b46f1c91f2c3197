# logic: the frequency monitor never flags an offset that the loop corrects

## 1. Failure

The first logic-bench cases for monitor_detect stepped the oscillator frequency by 0.5 % one cycle after a monitor window opened, with the loop closed. Neither sign gave a flag within 4,096 cycles, so the row read more than 4,096 against 2,048.

## 2. Cause

A 0.5 % step is 42 fine units, which the tracking gear cannot follow. Decisions stay equal for 32 cycles, the loop drops to acquisition, and the monitor restarts its window on the next entry to tracking, as it must so that the slips of a relock never flag a locked loop. The loop locks again after about 1,100 cycles with the output back on 4.000 GHz, so no window ever sees the offset. A monitor can only see an offset that the loop fails to correct.

## 3. Fix

The detection cases now hold the loop open from the offset, as a loop whose correction has failed would be, and leave the monitor running in tracking. The offset comes one cycle after a window opens, which flags at the end of that window, and 540 cycles into a window, where the rest of the window gathers fewer than 3 counts and the flag comes at the end of the next one. The second is the later of the two and sets monitor_detect. The same offsets with the loop closed are kept as cases of their own, which must lock again with no flag. The monitor itself was not changed.
