# Band-step learning lost on a drop out of tracking

## Failure

In the model bench's drift sweep of the CI run of commit c0245c2, edge 5 at typ was never learned, and its second crossing peaked at 282.5 ps against the 30 ps budget. At fast, edges 4, 10 and 1 were learned 10, 6 and 9 units under the band table's steps, and their second crossings peaked at 203.8, 60.0 and 30.8 ps.

## Cause

A run of 32 equal decisions ended tracking while the word was being summed after edge 5's first step, and the first form of the rule closed the learning for that edge for good. At fast the summing window started while the word was still moving after a long first crossing, so its mean was short of the settled word, and the value was written all the same. A clipped or negative difference was also written and marked learned.

## Fix

A drop out of tracking while the word is summed now restarts the sum and keeps the learning open, but only while a new window of 64 cycles can still end within 190 cycles of the step. A drift that goes on through a longer drop would otherwise be written as part of the step: at the sweep's drift of 1/256 unit a cycle, a drop of 3,130 cycles moves the word about 12 units while the halves of a window differ by only 0.125 unit (design review, R63). A value is written only when the sums of the two halves of the window agree within one unit, and a value outside 15 to 225 units is never written. The reset values come from the present typical band table, which shortens every first crossing. The RTL, model/controller.py and the stream tests of tests/test_controller.py changed together.

## Return to tracking within the deadline

The deadline asks the loop to be back in tracking within 126 cycles of the step, and at the slow corner the reset registers of edges 4, 5, 8, 9 and 12 lie 14 to 22 units under the band table's steps. With the quarter-unit acquisition integral those first crossings rang for 165 to 271 cycles, and the drift sweep on the model bench's parameter sets at slow (model of commit e1ceeb3 with the present timing check's output delay) left five edges unlearned, with second crossings up to 676 ps. Three changes were tried on the model. Setting the word to the mid-point of a long pull-in run at its end made the first crossings slip whole cycles under the sweep's drift and was dropped. Four times the acquisition step after a step in tracking learned all but one edge at slow, but lost lock after the shift on three second crossings at typ. Twice the step while the step is being learned, as while lock is held through a learned step, is kept (commit e87aff1). The figures of the kept rule are those of the model bench's drift sweep (doc/model.md, section 3).
