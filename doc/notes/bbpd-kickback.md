# bbpd: kickback of the input pair into div125

## 1. Failure

When the reference edge reached the flop while div125 was still rising, the div125 crossing at the flop's d pin moved by up to 19 ps (slow corner, schematic, hand run of the bbpd bench with the input pair on div125). A 16 ps step of the reference moved the measured skew by 41 ps, so the bisection could not close on the split.

## 2. Cause

The tail node rests near 0.9 V while the clock is low and falls to ground at the clock edge. The step couples through the gate capacitance of the input pair into div125 and div125_b, which the last divider stage drives through 1 µm output inverters. The coupling differs between the two inputs while they are in transition, so the kickback is differential.

## 3. Fix

The data inverters added for the aperture (see bbpd-late-aperture) now carry the input pair's kickback. div125 sees only their gates, and its crossing no longer moves with the reference timing (measured to within 0.1 ps over the whole bisection).
