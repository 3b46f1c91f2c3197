# Cold start from the reset registers

## Failure

The cold_start row was judged with each corner's own band steps and FINE_GAIN written into the registers before the start, which a chip never holds. With the registers at their reset values, 71 of 240 cold starts at fast never left the frequency state within the 20 µs run, the fine code hunting between 117 and 185. With FINE_GAIN 35 % above the corner's gain, 57 of 240 starts at typ and 104 at fast never settled, and at slow with every band step 20 % high 3 starts took over 10 µs (model of commit 8524e29 on the band tables of the model bench's runs at each corner, reset registers of the pre-R31 typical table).

## Cause

A slip interval measures the mean frequency error over a whole 4 ns crossing of the divided phase. In the first half of each crossing the bb integral drives the word away from the target, so even the true gain over-corrected by about 1.75, and with FINE_GAIN 30 % high each correction left more error than it removed. The registers also reset to a typical band table from before R31, 51 to 73 units off the present tables at edges 0 and 1, so the first recentres landed far from the target.

A fraction of the correction alone was tried first on a copy of the model. Three quarters of the implied error, with the bb integral still acting, stranded 18 of 240 fast starts from the reset registers. A fraction of the multi-band jump alone (five eighths) left low-gain starts at fast unsettled. With the integral held, three more weaknesses showed. A slew from a word within 33 units of the rail stalled against the residual error that the exit lets through, for up to 412 cycles at slow. A band step taken in acquisition with a step register 20 % off left acquisition to pull in about 38 units, which rang for 850 cycles. With FINE_GAIN 35 % high and the steps 20 % low, the jump overshot several bands and a second reversal set cal_fail.

## Fix

The frequency state now corrects the word by the slip quotient alone, and the bb integral is held there. The slew after it always has 33 units of room: it takes the long way where the short way has less. A first form that kept the loop in the frequency state until the short way had that room held one fast start with every step 20 % high at the high threshold for 2,000 cycles, waiting for bb to change, and that start never settled. A band step taken in acquisition, other than one over a learned edge with lock held, enters the frequency state, which measures the residual error instead of leaving it to acquisition. A multi-band jump takes three quarters of the quotient while that still covers a band, because its gain carries the errors of both registers (up to 1.7). The reset values come from the present typical band table (FINE_GAIN 3,683 and steps of 80 to 112 units). The RTL and model/controller.py changed together.

On the band tables of the model bench's runs at each corner, the worst cold start from the reset registers is 7.84, 7.50 and 7.18 µs at typ, slow and fast, with none unsettled. With FINE_GAIN off by ±35 % and the steps by ±20 %, alone and in combination, no start is left unsettled and none sets cal_fail. Some starts still take longer than 10 µs: up to 40 of 240 at slow and 61 of 240 at fast with FINE_GAIN 35 % low, where a correction removes only 65 % of the error. The figures of record are those of the model bench (doc/model.md, section 3).
