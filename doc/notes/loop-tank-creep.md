# loop: the current-limited tank still creeps when the closed run starts

## 1. Failure

In the sign-off run of revision 4472c04 the loop bench stopped at typ and slow with "the loop corrected a phase step in the wrong direction" (loop bench, transistor run, schematic). At typ the reference stepped 20 ps later, the step edge's decision was right and the codes fell by 8.5 fine units, yet e went on from −27.2 ps to a peak of −54.7 ps. step_mismatch_pct came out at 170.5 % at typ and 140.4 % at slow.

## 2. Cause

The tank's frequency in the closed run at typ rose from 3.9795 GHz (10 to 18 ns) through 3.9926 and 3.9975 to 4.0025 GHz (34 to 42 ns) and held there, while the open run at the preset codes, whose divided periods set the closed run's reference, gave 4.00002 GHz as its mean. The closed run therefore started about 2.5 MHz (five fine units) fast, and the step's correction was lost against a frequency error that the acquisition gear had first to remove. The divider-delay drift that the bench checks (0.134 ps at typ) does not see a creep of the tank itself. Which node of the current-limited core settles over these 30 ns (the footer's common-mode step into the AC-coupled loads, the open strips' bias, or the source's gate) is not settled.

## 3. Fix

None is in the design yet. The open runs must measure the tank where it has settled, and the core should settle within a few reference cycles of its start. lock_typical, lock_corners, power and model_agreement stay in signoff/pending at the corners where the bench stopped.
