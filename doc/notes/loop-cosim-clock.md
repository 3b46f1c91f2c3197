# loop: logic clock in the cosimulation

## 1. Failure

With the logic clocked from the clock root (the kit sg13g2_buf_4 on the refbuf output) and built by Icarus, every loop deck stopped at a reference edge with "timestep too small" on the supply branch. A bench clock source 200 ps after the reference and XSPICE flops that retimed bb, fd and div_tap on an ideal sample clock moved the stop but did not remove it. The 64-cycle settling runs at typical and fast stopped at 61.5 ns with the retiming 3 ns after the reference edge, and at 443.7 and 451.7 ns with it at 1 ns (loop bench, schematic). Moving the clocks to an XSPICE d_source and setting minbreak did not help either.

## 2. Cause

The Icarus shim of d_cosim passes the few picoseconds that an edge spends between the adc_bridge thresholds as x, and 0 to x to 1 is two rising edges in Verilog, so every register was clocked twice per reference edge. The stops themselves came when a time step landed within rounding of a source corner: the step grid of 1.25 ps and the corners of the reference and sample-clock sources were multiples of each other.

## 3. Fix

The logic is built by Verilator through ngspice's vlnggen, whose shim holds the last value through an edge, in the wrapper of one input vector and four 32-bit output ports described in the logic datasheet (section 5). The logic is clocked from the clock root with its 30 fF load, and bb, fd and div_tap reach it straight through adc_bridge, so the retiming flops and the bench clock source are gone. Every corner of a bench source is moved off the step grid by its own fraction of a step, between 0.2 and 0.45 of the 2.5 ps maximum step.

With these changes the settling deck at typical ran all 64 cycles and settled in 37 cycles, and the transistor deck ran through its ten cycles (hand runs of the loop bench's decks at typical on this machine, schematic, with the logic of this revision).
