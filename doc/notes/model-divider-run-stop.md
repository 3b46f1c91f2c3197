# model: divider run stopping before the second div125q edge at slow

## 1. Failure

At the slow corner the model bench stopped with "div125q lacks a rising or a falling crossing after the start". The divider run of 12.6 ns held div125q edges at 8.634 ns only after the 3 ns start (signoff sim model, schematic, slow).

## 2. Cause

The run is made to end just after the second div125q crossing that follows the start-up edges, since the rise and the fall both set where fd flips. At slow that crossing comes at about 12.63 ns, just after the stop.

## 3. Fix

The run ends at 13.1 ns. The same deck run to 13.1 ns at slow gave both edges, stage delays of 471 and 404 ps and an fd window of −1977 to +2122 ps (scratch run).
