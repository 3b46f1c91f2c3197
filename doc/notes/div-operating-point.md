# Divider note: operating point of the divider bench

## 1. Failure

With the bias cell in the bench, the operating point failed in gmin and source stepping. Two causes were found. An initial condition on the CML master outputs, used to leave the balanced state, made every operating point fail, even at its own DC value. The TSPC stages also leave nodes without a DC path while the clock sits at one level, which stalls the solver.

## 2. Fix

The bench sets rshunt to 10 GΩ (0.1 nA at 1 V, far below the charge a dynamic node loses in 4 ns) and seeds the toggle by making one master wire load 10 % heavier (4.4 fF in place of 4 fF). Both are bench settings. The divider cells are unchanged.
