# model: a stopped jitter run voided the cold-start figure

## 1. Failure

In the sign-off run of revision e32ed77 the fault check of fine_unit_half_width failed with "no item of spec:cold_start went from pass to fail". With the fault planted, the model bench printed a worst cold start of 14.384 µs at typ, 19.816 µs at slow and 11.624 µs at fast, all over the 10 µs of cold_start, but at slow its jitter run then left the tracking gear at cycle 2103, the bench exited non-zero, and every figure of that run was voided, so cold_start had no value at slow.

## 2. Cause

The bench ended with a failure whenever its jitter run stopped, although only the random_jitter rows read that run's figures. A bench that exits non-zero loses all its figures, so a stopped jitter run also took away the cold start and the grid, which the same bench had measured in full.

## 3. Fix

A jitter run that stops now prints no rj_ figure and gives its reason on stderr ("model bench: no jitter figure: ..."), so the random_jitter rows are judged unmeasured and fail, while the cold start and the grid keep their figures. A garbled input to the jitter run, a missing noise file or a failed ngspice run still stops the bench. tests/test_model_bench.py holds the three cases.
