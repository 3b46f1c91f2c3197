# Band-step learning lost on a drop out of tracking

## Failure

In the model bench's drift sweep of the CI run of commit c0245c2, edge 5 at typ was never learned, and its second crossing peaked at 282.5 ps against the 30 ps budget. At fast, edges 4, 10 and 1 were learned 10, 6 and 9 units under the band table's steps, and their second crossings peaked at 203.8, 60.0 and 30.8 ps.

## Cause

A run of 32 equal decisions ended tracking while the word was being summed after edge 5's first step, and the first form of the rule closed the learning for that edge for good. At fast the summing window started while the word was still moving after a long first crossing, so its mean was short of the settled word, and the value was written all the same. A clipped or negative difference was also written and marked learned.

## Fix

A drop out of tracking while the word is summed now restarts the sum and keeps the learning open, but only while a new window of 64 cycles can still end within 190 cycles of the step. A drift that goes on through a longer drop would otherwise be written as part of the step: at the sweep's drift of 1/256 unit a cycle, a drop of 3,130 cycles moves the word about 12 units while the halves of a window differ by only 0.125 unit (design review, R63). A value is written only when the sums of the two halves of the window agree within one unit, and a value outside 15 to 225 units is never written. The reset values come from the present typical band table, which shortens every first crossing. The RTL, model/controller.py and the stream tests of tests/test_controller.py changed together.
