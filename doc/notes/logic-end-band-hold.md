# End-band count under a held acquisition

## Failure

A loop held in acquisition (hold_acquisition high) in band 14 set the sticky cal_fail after 2,047 cycles. The flag then refused the band step that a later drift would need. tests/test_controller.py reproduced it with a stream of 2,200 held cycles in band 14 on commit 8524e29.

## Cause

The end-band count ran in every state but tracking and ignored the hold, although a held loop cannot reach tracking by itself.

## Fix

The count runs only while acquisition is not held, and it keeps its value through a hold. The time-out still flags a target beyond the band range, 2,048 cycles after the hold is released. The RTL and model/controller.py changed together, and tests/test_controller.py holds three stream cases: the held stream, the end-band time-out without a hold, and the time-out after a held stream.
