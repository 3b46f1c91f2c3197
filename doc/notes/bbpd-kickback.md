# bbpd: kickback of the input pair into div125

## 1. Failure

When the reference edge reached the flop while div125 was still rising, the div125 crossing at the flop's d pin moved by up to 19 ps (slow corner, schematic, hand run of the bbpd bench with the input pair on div125). A 16 ps step of the reference moved the measured skew by 41 ps, so the bisection could not close on the split.

## 2. Cause

The tail node rests near 0.9 V while the clock is low and falls to ground at the clock edge. The step couples through the gate capacitance of the input pair into div125 and div125_b, which the last divider stage drives through 1 µm output inverters. The coupling differs between the two inputs while they are in transition, so the kickback is differential.

## 3. Fix

The data inverters added for the aperture (see bbpd-late-aperture) now carry the input pair's kickback, and div125 sees only their gates. That cut the shift from 19 ps to about 2 ps, but it did not remove it. With the reference leading the undisturbed crossing, div125's crossing still comes later. The shift deck (benches/shift.sp, one last divider stage with the tap load, retiming flop and both detector flops) gave +2.09 ps at 17 ps of lead, +2.08 ps at 25 ps, +1.63 ps at 35 ps and +0.96 ps at 50 ps, and −0.2 to −0.5 ps with the reference within 10 ps behind (slow corner, hand run with the loop bench's header and netlist, schematic). The figure of under 0.1 ps that this note gave before is not supported.

The shift does not move the decision, which the bbpd bench's bisection measures with the real flop, but it moves the phase error measured at the flop's pin. The model bench and the loop bench both run the shift deck at their corner, and the sampled model adds the shift at each cycle's lead to the error it reports.
