# loop: operating point of the transistor deck at slow

## 1. Failure

At the slow corner (ss, 1.14 V, 125 °C) the operating point of the whole transistor deck failed in direct Newton, both gmin steppings and source stepping, and ngspice fell back to a transient operating point. The logic's cosimulation makes ngspice solve it again at every logic event, so the open-loop run of the loop bench spent over 30 minutes of CPU in its operating point, and a loop bench at slow could not finish within its time. The same deck converges at typical.

## 2. Cause

With the oscillator disabled at the operating point, the dividers have no clock, and the state node of each TSPC stage is held only by leakage against the 10 G shunt that the decks set on every node. At 125 °C the leakage into one stage's state node is 0.66 nA against 63 pA through the shunt, so the node sits at 0.63 V, that stage's output is high and the next stage's nodes are also set by leakage. Four such stages in a chain leave several nodes in high-gain regions, where Newton's method does not converge. A nodeset does not help, because the mid-rail point is the real DC solution. Hand runs of cut-down decks at slow showed one TSPC stage converging, two only by source stepping and four not at all (schematic, ngspice operating point only).

## 3. Fix

The loop decks shunt every node with 1 G instead of 10 G. The operating point of the whole deck at slow then converges in 6.1 s of CPU without a transient fallback, against 311 s with six fallbacks, and a 24.5 ns open-loop run at slow takes 301 s in all. At typical the tank frequency moves by 6 kHz and the codes are unchanged. The shunt draws 1 nA at most from a node, against the femtocoulombs that a dynamic node holds for 4 ns.

The divider bench keeps its 10 G shunt and still falls back to a transient operating point at slow, which costs it about 15 s a run.

## 4. Still open

In silicon there is no shunt, so with the oscillator disabled at 125 °C the TSPC state nodes leak to mid-rail and the chain draws about 65 µA more static current than with them at a rail. A keeper or a reset on the state node would remove that, and is a change of the tspc_div2 cell that has not been made.
