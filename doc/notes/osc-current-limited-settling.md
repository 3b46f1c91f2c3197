# osc: start-up check on a current-limited tank

## 1. Failure

With the current-limited pair the oscillator bench stopped at typ with "amplitude still moves by 10.8 % after settling" (commit 012c2e0, schematic). With a larger kick and the first window at 1.0 ns it stopped at typ and slow with "fewer than three cycles after the settling time" (commit 9a94253).

## 2. Cause

A pair that switches its whole current into the tank approaches its swing with the tank's envelope time, 2Q/ω, about 0.5 ns at a loaded Q of 6, where the earlier voltage-limited pair clipped at once. From the 60 fC kick, band 0 at typ was still 11 % under its final swing at 0.8 ns. At the slow corner band 14 starts from 0.2 V even with a 0.2 pC kick and settles by about 1.4 ns. A window from 1.0 to 2.0 ns then holds fewer than three whole cycles in the lower bands.

## 3. Fix

The kick is 6 mA for 50 ps (about 0.2 pC), which starts typ and fast within 3 % of their swing by 0.8 ns. The fine-code step moved from 2.0 to 2.3 ns, so the first window runs from 1.0 to 2.3 ns and the second from 2.6 to 3.6 ns, for about 9 % more CPU.

The kick was later raised to 18 mA for 50 ps for the slow, cold crossing (doc/notes/osc-slow-cold-settling.md).
