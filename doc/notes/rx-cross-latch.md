# rx: cross-coupled pair latching in the buffer

## 1. Failure

With weak cross-coupled inverter pairs between a1 and b1 and between a2 and b2, the second stage of the buffer stayed at one rail at the slow corner and the output did not toggle (hand run of the rx bench, schematic).

## 2. Cause

The first two stages rest at their switching threshold, where the main inverters have their highest output resistance. A weak pair there has a loop gain above one and latches. At the slow corner the first inverter's swing was too small to overturn it.

## 3. Fix

Only the predriver outputs a3 and b3 carry a cross-coupled pair, at an eighth of the predriver's width. Those nodes swing rail to rail, so the pair aligns their crossings without latching.

The pair was later removed, when the predriver became AC-coupled and self-biased and rx_dcc took over the output's duty cycle (doc/notes/rx-cold-crossing.md).
