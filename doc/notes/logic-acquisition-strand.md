# Loop stranded in acquisition by a large frequency error

## Failure

A model run at the typical corner (model/controller.py of the working tree, typical band table, output delay 0.133 of a cycle), locked in band 9 at code 128, with the target then moved 1 % beyond band 14 or 1 % below band 0, never left acquisition in 30,000 cycles. The loop stayed in band 9 with no cal_fail. In-band moves of about 100 units took 2,900 to 3,850 cycles to lock again. The runs came from the closed-loop stream test's scratch runs (tests/test_controller.py).

## Cause

After the loss of lock, acquisition saw fd high before its first sign change and entered the slew, which ended on the next change of bb with fd low. The next acquisition did the same, and each change of state cleared the rail count. With a frequency error of 750 ps a cycle, the phase also crossed zero every few cycles, so the decisions changed sign and the bb integral only dithered. Nothing in acquisition or the slew looked at the frequency error, and the word never stayed at a rail for the 64 cycles that return the loop to the frequency state.

## Fix

Two slips of one direction in acquisition now return the loop to the frequency state, since they mean a frequency error that the acquisition gear cannot hold. The slip history restarts on entry to acquisition. fd high before the first sign change of an acquisition that follows a slew also enters the frequency state, because the slew did not hold the phase. With both rules the two runs beyond the range reach the frequency state within 10 cycles of the loss of lock and flag cal_fail at the end band after 2,048 cycles, and the in-band moves lock again within 500 to 940 cycles. The RTL and model/controller.py changed together.
