# logic: setup at slow moved by the reset constants alone

## 1. Failure

With the reset values of the settled typical table (FINE_GAIN 3,280, BAND_STEP 120 to 77), `make timing` gave a worst setup slack of −0.056 ns at slow, on loop_filter.remainder[11], where the same RTL with the former constants gave +0.201 ns (working tree of 2026-12-23, pre-layout netlist with an estimated clock tree). Typ and fast kept 1.8 and 2.5 ns.

## 2. Cause

The constants change only the register block, but ABC maps the whole flat netlist again, and the slip quotient's two restoring-division steps (divisor to remainder, about 8.6 ns at slow) come out of each mapping a few tenths of a nanosecond apart. ABC maps against the typical library with its delay target at the 8 ns period, which those paths meet there with more than 1.5 ns to spare, so it spent no effort on their depth.

## 3. Fix

ABC's delay target is 3 ns (MAP_TARGET_NS in benches/timing.py). Targets of 6 and 5 ns gave the same netlist and slack. At 3 ns the netlist has the same 11,881 cells in 143,987 µm² (0.05 % more area), and the worst setup slack is +0.520 ns at slow, +1.777 ns at typ and +2.515 ns at fast, with hold unchanged.
