# rx: correction loop at the first inverter

## 1. Failure

The first cut of the duty-cycle loop set the level of a0, the first inverter's input, and left the rest of the chain as it was. At typ it settled within 0.3 % of 50 % in 25 ns, and at typ and −40 °C within 1.4 % (samples 1 and 6). At ss, 1.14 V and −40 °C it did not settle in any of four samples tried (2, 6, 7 and 15). The output stayed at one rail for several nanoseconds at a time while the loop's output swung over 50 to 100 mV (hand runs of the rx deck to 25 ns, schematic).

## 2. Cause

The chain behind a0 grew a duty error about twofold in each stage at this crossing, so the output went from stuck low to stuck high within about 20 mV of a0. The loop's gain there was about twenty times its gain at typ. Outside that window the error saturated and the integrator overshot it, which gave a slow relay oscillation. An integrator slow enough to stay stable there was estimated to need over 50 ns to settle at typ, and it was not tried. A faster filter and driver pole with a 2 pF integrator capacitor still oscillated at sample 6.

## 3. Fix

The loop now sets the level of the output driver's input, after a predriver that restores half duty by its own self-bias. From that point to out the duty moves about 0.11 % for each millivolt at the cold crossing (hand run with the level held at 0.57 and 0.60 V, schematic), so the loop's gain barely changes over the corners.
